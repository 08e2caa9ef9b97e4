Design review
=============

The plan was broken by working concrete cases through it before any circuit
was drawn, and again after each change of the architecture. Each finding below
names the case that fails, its severity, the fix that is now in the design and
the test or run that covers it. A finding whose cover belongs to a later stage
is marked *not yet covered*, with that stage, and its part stands in
``signoff/pending``.

The stages are: first closed loop at typical, loop repairs with the bench
budget and the crossings, logic and model at every corner (this release, in
part), drawn DCO core, duty-cycle corrector and datasheet.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - div2 and outbuf DC-coupled to the collectors (vcc, 0.48 V peak) see
       +0.7 V forward V_BC at DC and +1.2 V at the peak, so the divider does
       not toggle and forward junctions load the tank.
     - serious
     - Both are AC-coupled through cap_cmim, biased from a Vbe replica plus
       about 0.15 V, and div2's clock is cut to about 0.2 V peak by a
       cap_cmim divider. The coupling capacitance is counted in the band plan.
     - dco bench ``vbc_max_v`` and div bench ``vbc_max_v``, ``tail_min_v``
       at every corner (project rows ``dco_vbc``, ``div_vbc``)
   * - R2
     - A hand-over from a count detector to the TDC at 19.5 MHz and 400 ps
       ended in loss of lock for 77 to 91% of starts.
     - serious
     - One monotonic detector from the end of the band search, the divider
       state retimed 200 ps after the reference so the zero count is centred
       on the TDC zero, lol armed only after lock.
     - detector in ``rtl/txclock_detector.sv``, checked by ``tests/test_rtl.py``;
       logic bench case ``starts`` (90 starts over band residual and start
       phase at three corners, no lol before lock; row ``logic_bench``)
   * - R3
     - Bands 21 to 28 MHz apart put 5.000 GHz up to 2.8 counts from the
       nearest band, so "within one count" set cal_fail for 31 to 46% of
       parts.
     - serious
     - Keep the better band of the final bracket, accept it within 4 counts.
     - logic bench cases ``midway`` and ``no_band`` (row ``logic_bench``)
   * - R4
     - A code held for whole updates has no tone at 78.125 or 156.25 MHz, so
       spurs taken from the code read minus infinity. 20 updates from a
       120 ps preset error left 3 steps.
     - serious
     - Spurs from the fine-bank control-node voltages weighted by the per-bit
       gains; the loop run starts from the lock codes with 3Δ of phase error.
     - ``tests/test_measure.py`` spur cases; loop bench ``spur_78_dbc``,
       ``spur_156_dbc``, ``settled_lsb`` (row ``lock_tt``)
   * - R5
     - Deciding each bit in both comparator polarities stops anywhere inside
       ±Vos, and a stuck comparator ends at code 0 unflagged.
     - serious
     - Two whole searches, swap low then high, rounded mean, cal_fail when
       either pins at an end.
     - logic bench case ``duty_comparator`` (offsets of both signs, stuck at
       0 and 1, row ``logic_bench``); the dcc bench on transistors *not yet
       covered* (duty-cycle corrector stage)
   * - R6
     - A kit flop as arbiter needs D to lead by 56 to 112 ps, so zero skew
       reads 7 to 14 codes off.
     - serious
     - Symmetric cross-coupled NAND arbiters with a holding latch.
     - tdc bench ``zero_code`` at every corner (project row ``tdc_zero``)
   * - R7
     - With noise far below one TDC step the loop limit-cycles across the
       dead band at 2.6 ps rms with tones up to −28 dBc.
     - serious
     - Arbiter threshold at zero error, 10 fractional bits, first-order
       sigma-delta on the fine fraction.
     - sigma-delta in ``rtl/``; its term in the noise budget of the model
       bench (``jitter_sigma_delta_ps``, row ``jitter``)
   * - R8
     - α = 1, β = 2⁻⁷ give 2.10 to 2.48 MHz bandwidth at the fast corner.
     - serious
     - α = 3/4, β = 2⁻⁸, with the 1.25-update latency in the loop formulas.
     - defaults in ``rtl/``; model bench at every corner (rows
       ``bandwidth_min``, ``bandwidth_max``, ``peaking``)
   * - R9
     - A 6 µs transistor settle run converting on every edge cost about
       56 minutes a corner.
     - serious
     - Start gated by clk78, NAND arbiters, a 4 µs settle run, bench minutes
       set from measured cost.
     - measured bench times in the README; settle bench at every corner
       (row ``settle``)
   * - R10
     - DAC current into the loads that the detector averages is nulled as an
       offset, so only about 40% of the duty error is removed.
     - serious
     - Two-stage outbuf, trim in the first stage, detector on the limiting
       second stage.
     - *not yet covered* (duty-cycle corrector stage)
   * - M1
     - dco_en, div_en and buf_en reached no block.
     - minor
     - Every block that they name has an ``en`` port.
     - dco bench ``off_mv`` with en low
   * - M2
     - The detector output near 1.25 V is above vdd.
     - minor
     - Comparator front end on vcc with an nMOS pair and a level shift.
     - *not yet covered* (duty-cycle corrector stage)
   * - M3
     - An 8-bit fine bank leaves 19 MHz against a 27 MHz half-span at slow.
     - minor
     - 9-bit fine bank.
     - dco bench ``overlap_pct`` at every corner; logic bench case
       ``drift`` (35 MHz either way while locked)
   * - M4
     - A 20 ps bandwidth stimulus is 1.7Δ at slow.
     - minor
     - Stimulus of 4Δ (see also S1).
     - model bench, both amplitudes held to the bandwidth and peaking rows
   * - M5
     - vb near 0.82 V at 125 °C, not 0.9 V.
     - minor
     - Headroom table uses the kit's Vbe at both ends.
     - dco bench ``vbc_max_v`` at every corner
   * - M6
     - Over 20 updates β adds under 1 LSB, so the agreement row cannot see a
       2× error in β.
     - minor
     - The settle bench compares the model over its whole settling.
     - *not yet covered* (every corner)
   * - M7
     - The model bench's own block benches take 8 minutes.
     - minor
     - Estimate raised to 12 minutes.
     - model bench measured at 4.8 to 8.0 CPU minutes a corner (README run
       times)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With in-lock noise far below one step the TDC reads only ±0.5, so the
       loop moves 0.24 ps an update whatever the error. A 1 ps modulation at
       3 MHz is followed almost in full, and the bandwidth is near 5 MHz,
       while a 4Δ stimulus reads 0.8 to 1.0 MHz.
     - serious
     - Bandwidth and peaking measured at 1 ps as well as 4Δ with in-lock
       noise present. A 2-bit subtractive start-edge dither in the TDC,
       driven and subtracted by the logic, keeps the detector linear.
     - model bench at 1 ps and 4Δ with the dither on; the transistor loop
       still runs with the dither off (``signoff/pending``)
   * - S2
     - A pair with no tail and a fixed vb has at most 15 mS at 125 °C against
       about 18 mS needed, so it cannot start from noise, while every bench
       starts it by .ic.
     - serious
     - vb and the degeneration are set so the quiescent gm starts the core at
       the slow, hot corner.
     - dco bench ``start_ns`` from rest at every corner (project row
       ``dco_start``)
   * - S3
     - The band search counts while the DCO starts, a wrong first decision
       ends on a band the fine bank cannot reach, and no flag rises.
     - serious
     - Wait 0.5 µs after the enables before counting, re-measure the chosen
       band, cal_fail at any final error beyond 4 counts.
     - logic bench cases ``lock_tt``, ``lock_slow``, ``lock_fast`` (the waits),
       ``free_divider`` and ``wrong_band``
   * - S4
     - A binary mean of sign-magnitude codes reads +3 and −5 LSB as +20 LSB.
     - serious
     - dcc_code is offset binary at the port and dcc_dac converts it inside.
     - ``circuits/dcc_dac.sp``; trim through the real logic *not yet
       covered* (duty-cycle corrector stage)

Review of the changed plan
--------------------------

The second review's fixes (offset-binary DAC code, start-up wait, band
re-measure, start-edge dither, bandwidth at 1 ps) were given with the
specification to a fresh review. Its phase-domain model with the dither read
0.8 to 0.95 MHz at slow and 1.45 to 1.75 MHz at fast at 1 ps of modulation,
and above 4 MHz without the dither. It found the following.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Code 0 of the offset-binary DAC means −32 LSB, which a sign and 5-bit
       magnitude cannot hold, so code 0 would give zero trim while code 1
       gives −31 LSB.
     - minor
     - The DAC steers every code bit between the two trim outputs, so the
       transfer is monotonic over all 64 codes. dcc_code resets to 32 and is
       loaded with 32 on cal_fail.
     - ``circuits/dcc_dac.sp``; reset and cal_fail cases *not yet covered*
       (duty-cycle corrector stage)
   * - T2
     - The slow pole of the loop is set by α/β alone (2.0 to 2.3 µs), so a
       4 µs settle run from 100 ps and 8 LSB still has 1.9 to 2.7Δ of error,
       and 313 transistor conversions cost at least 17 minutes.
     - serious
     - The settle run starts at the lock integrator value with the 100 ps
       phase error. The model covers the integrator's slow settling and is
       tied to the transistors by the agreement row. Its cost is measured
       before its minutes are set.
     - settle bench at every corner (row ``settle``), from the fitted preset
       with the 6-step phase error; agreement with the model over the
       settling (rows ``settle_agreement``, ``model_agreement``)
   * - T3
     - div2's clock pair sits one Vbe under the data pairs, so its V_BC is
       2Vbe + 0.35 V − vcc: 0.69 V forward at −40 °C on a 1.425 V supply.
       The DCO at the same crossing reaches 0.32 V forward.
     - serious
     - Take one Vbe out of the div2 stack (nMOS clock switches under the HBT
       data pairs), and keep vb plus the base peak at or below 1.16 V at cold.
       The dco and div benches run once at the cold, low-supply crossing.
     - div bench ``vbc_max_v`` at the three corners; the crossing runs
       *not yet covered* (every corner)
   * - T4
     - From a 3Δ start the fast pole at slow has a time constant of 28
       updates, so the loop bench's last 8 of 20 updates still read 1.4 to
       2.0Δ there.
     - minor
     - settled_lsb is held at typical alone (0.8 to 1.6Δ in the model), and
       the slow and fast corners are judged on count and correction. The
       spur figure needs no lock, because a held code has no tone at the
       update rate.
     - loop bench at every corner, row ``lock_tt`` at typical

Review of the oscillator and loop-bench change
----------------------------------------------

The oscillator was built with a tail current source, both banks on the bases,
en switching the tail and a bipolar constant-gm bias cell, and the loop bench
runs ten reference cycles in CI. This plan was given with the specification
to a fresh review, which found the following.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With vb a Vbe plus a PTAT 0.23 V, the tail sees about 0.13 V at the
       cold corner, so a 7 mA tail needs a W/L near 4,700 or it falls into
       triode and the tail steps no longer set the swing.
     - serious
     - The dco bench prints the lowest tail V_DS at every corner and crossing,
       and the offset moves to about 0.4 V, flat in temperature, if it is
       short.
     - dco bench ``tail_vds_min_v`` (lowest tail drain voltage over every
       band run), printed at every corner with no limit row yet: 0.175,
       0.202 and 0.147 V at tt, slow and fast (CI run of 400e195). At fast
       (−40 °C, signoff sim) the lowest is at band 0, 0.22 to 0.25 V on
       average over a cycle, and the tail current still steps with coarse4
       and coarse3 (7.1, 6.4, 5.7 and 4.9 mA). Whether the device is in
       saturation is not checked, and the slow, cold crossing is *not yet
       covered*.
   * - U2
     - The swing follows the PTAT tail, 0.30 V at the slow, cold crossing and
       0.63 V at the fast, hot one, where forward V_BC reaches 0.39 to 0.51 V.
     - minor
     - A temperature-flat tail reference, or the real swing range carried into
       the div2 and outbuf inputs, checked at the four crossings.
     - dco bench ``vbc_max_v`` at the three corners; crossings *not yet
       covered* (every corner)
   * - U3
     - With both banks on the bases, the ratio of the third-harmonic
       resonance to the carrier moves with the band, up to 48° of V3 phase at
       5.10 GHz with +10% collector capacitance, which the closed form for
       Γrms does not hold.
     - minor
     - Split each coarse bit between collector and base in the ratio of the
       two capacitances, and print the phase of V3 at the band ends.
     - *not yet covered* (every corner: isf and dco benches)
   * - U4
     - Ten reference cycles are five updates, so the run never settles and
       its spur window is not in lock.
     - serious
     - The ten-cycle run stands for count and correction sign, as the
       specification allows, and starts in lock: one step and a half of
       phase error, placed on the TDC's own reading, from the code nearest
       5.000 GHz on the whole deck. Its spur figures come from the last four
       updates, and the settle run and a replay of the in-lock code sequence
       on the oscillator take over when they are built. ``make loop`` runs
       40 cycles from three and a half steps.
     - loop bench ``count``, ``correction_lsb``, ``settled_lsb`` (rows
       lock_count, lock_correction, lock_tt); CI run of 400e195: 32, 1 and
       1.5 at tt, 32, 1 and 2.5 at slow, 32, 1 and 1.5 at fast.
       Settling from a larger error: ``make loop`` and the settle bench
       (not built yet)
   * - U5
     - At 0.06 s a time point the ten-cycle run alone is about 15 minutes,
       and the plan's table adds up to 93 minutes a corner, not 55.
     - serious
     - The run times measured in CI are recorded in the README and set each
       bench's minutes. The whole-deck refinement run stays, because the DCO
       runs a few MHz faster in the whole deck than alone (the TDC's edges
       shorten the time step and change the trapezoidal frequency error).
     - CI wall time in the README

Review of the first closed loop
-------------------------------

The first transistor loop, its benches and CI's run time were given with the
specification to a fresh review, which found the following.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The CI run started at 1.5 steps against a limit of 2, and
       ``settled_lsb`` took updates that the first correction had not yet
       reached, so a loop that does nothing read 1.5.
     - serious
     - The specification's two-run form at every corner. The transistor run
       is 16 reference cycles started in lock at 1.5 steps, ``settled_lsb``
       is taken only over updates after the first correction acts, and the
       bench fails when its first reading has the other sign or lies more
       than one step from the planned one. ``make loop`` records a 40-cycle
       pull-in from 2.5 steps at typical.
     - ``tests/test_loop_bench.py`` (settled window after the correction, first
       error check); loop bench at every corner (rows ``lock_tt``,
       ``lock_count``, ``lock_correction``); ``make loop`` recorded in the
       README
   * - L2
     - ``count`` was the rounded DCO phase advance a reference cycle, so a
       loop running at 32.02 cycles printed 32.
     - serious
     - Whole DCO rising edges between successive reference edges, on every
       reference cycle.
     - ``tests/test_loop_bench.py``: a DCO 1% fast prints 33; loop bench
       ``count`` (row ``lock_count``)
   * - L3
     - ``correction_lsb`` was the code change without the sign of the first
       error, so logic with a swapped sign could print +1.
     - serious
     - The filter's unquantized output y at the second update, less its
       preset, signed by the first error (see P3).
     - ``tests/test_loop_bench.py`` (traced y, swapped sign prints a negative
       correction), ``tests/test_rtl.py`` (the wrapper traces y); loop bench
       ``correction_lsb`` (row ``lock_correction``)
   * - L4
     - The spurs were read over four updates with one or two code moves, not
       in lock.
     - serious
     - The 8 in-lock updates of the 16-cycle run, with the window printed.
     - ``tests/test_loop_bench.py`` (spur known answer inside its window, the
       window is the last eight updates); loop bench ``spur_from_ns`` and
       ``spur_to_ns``
   * - L5
     - The base-side tank (0.14 nH against 6.4 pF, about 4.7 Ω) is too low in
       impedance for its leads: 5 pH a side moves the top band at slow by
       −126 MHz.
     - serious
     - Raise the impedance level of both windings together and carry
       estimated lead L and R until the drawn geometry replaces them.
     - *not yet covered* (``dco-impedance``; lead estimates in
       ``doc/dco_floorplan.rst``)
   * - L6
     - The second resonance sits at 3.2 to 3.5 f0 at the 5 GHz code, and the
       ζ row reads only \|V3\|/\|V1\|, so it passes at any phase.
     - serious
     - Bring the ratio to 3 within 5% with the drawn core's tank. The dco
       bench prints ψ and the ratio now.
     - dco bench ``psi_deg`` and ``res_ratio`` at every corner (rows
       ``dco_psi``, ``dco_res_ratio``): ψ is met, the ratio is not, because
       the base's lag moves ψ's optimum to about 3.4 f0 (``dco-base-lag``)
   * - L7
     - The DCO tail had 110 to 170 Ω of output resistance and delivered 80 to
       87% of its mirror ratio at fast.
     - serious
     - Lengthen the tail and its diode and match their drain voltages.
     - dco bench ``tail_ratio_worst`` (rows ``dco_tail_ratio_min`` and
       ``dco_tail_ratio_max``): 0.996 to 1.003 at every corner and crossing
       with the cascoded tail and reference diode
   * - L8
     - A thin-oxide pMOS in bias held full vcc across its oxide when the
       block was disabled.
     - serious
     - A thick-oxide device.
     - ``circuits/bias.sp`` (sg13_hv_pmos pull-up); dco bench ``start_ns``
       from rest at every corner (row ``dco_start``)
   * - L9
     - CI took 6935 s of its 7200 s.
     - serious
     - The plan's bench budget, the longest benches' rows first, the fault
       on a bench of at most 6 minutes a corner.
     - CI wall time and each bench's CPU minutes in the README; the TDC fault
       on the 5-minute ``tdc`` bench. The CI run of 52e7d75 took 4227 s, over
       60 minutes, because the loop bench costs 42.7 to 62.6 CPU minutes a
       corner (listed in ``signoff/pending``)
   * - L10
     - ``vbc_max_v`` read 3 of the 64 oscillator runs, the retime sample
       landed about 110 ps before the next Johnson transition at slow, the
       div2 and outbuf tails ran in triode at fast, and the blocks document
       misdescribed the DAC code.
     - minor
     - ``vbc_max_v`` over every oscillator run, the retime margin printed and
       held, the tails given headroom, the document corrected.
     - dco bench ``vbc_max_v`` over every run (row ``dco_vbc``); div bench
       ``retime_margin_ps`` (row ``div_retime_margin``) and ``tail_min_v``
       (row ``div_tail``); dco bench ``buf_tail_margin_v`` (row
       ``outbuf_tail_margin``, 0.047 V short at slow, listed in
       ``signoff/pending``); ``doc/blocks.rst``
   * - L11
     - At slow and cold the divider chain stopped dividing with 0.464 V of
       forward V_BC in div2's clock pair. At fast, hot and low supply the DCO
       pair reached 0.563 V with 10.9 mA and the div deck found no operating
       point.
     - serious
     - div2's bias and clock level mended for the cold end, the DCO tail for
       the hot end, each case kept as a row at its crossing.
     - rows ``div_count_cold``, ``div_vbc_cold``, ``div_count_hot_low``,
       ``div_vbc_hot_low``, ``dco_vbc_cold`` and ``dco_vbc_hot_low``; the
       dco, div and tdc benches run once at the crossings (README)

Review of the changed plan
--------------------------

The plan after the first closed loop (two-run form, bench budget, tank
impedance level, dither loads) was given with the specification to a fresh
review, which found the following.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A settle run with a 4 LSB fine-code offset still read 4.1 to 4.6 steps
       at update 70 at slow and settled only after 240 to 290 updates.
     - serious
     - Start from 6 steps with the fitted preset and no offset, at most 60
       updates. The offset run is a make target outside CI.
     - settle bench from 6 steps at every corner (row ``settle``) and its
       agreement with the model over the settling (row
       ``settle_agreement``); the offset run is ``make settle_offset``
       (``signoff/pending`` until its first run has ended)
   * - P2
     - A 24-cycle transistor run from 3.5 steps never locks at typical, so
       its spur window had no in-lock data.
     - serious
     - 16 cycles started in lock at 1.5 steps at every corner. Pull-in is
       shown by the settle bench and the recorded ``make loop``.
     - loop bench at every corner, 16 cycles from 1.5 steps; ``make loop``
       from 2.5 steps
   * - P3
     - The fine code two updates after the first reads zero or the wrong sign
       in 83 to 89% of dither seeds on a sound loop.
     - serious
     - The unquantized filter output y through the co-simulation wrapper.
     - ``tests/test_loop_bench.py`` and ``tests/test_rtl.py``; loop bench
       ``correction_lsb``
   * - P4
     - Raising only the secondary forward-biases the pair (0.7 to 0.8 V of
       V_BC with an 8× secondary).
     - serious
     - Scale both windings. The tail current falls by the same factor.
     - *not yet covered* (``dco-impedance``)
   * - P5
     - A dither step 20% off Δ/4 lifts the bandwidth at 1 ps from 1.6 to
       2.0 MHz at fast.
     - serious
     - Dither loads from the same cap_cmim cell that sets Δ, the step held
       to Δ/4 ± 10%.
     - ``circuits/tdc.sp`` (dither loads through the step's own gate and
       cap_cmim); tdc_dither bench ``dither_ratio`` at every corner (row
       ``tdc_dither``)

Findings of the logic, model and corner stage
---------------------------------------------

These were met while the agreement row, the settle bench at every corner and
the TDC mismatch run were built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The loop bench read its first conversion on the divider's first edge
       after the clear, which comes 2.8 to 5.5 ps late, so the model
       disagreed with the transistor loop by 41.83% at tt and 44.19% at fast.
     - serious
     - The first conversion falls on the third divider edge.
     - ``tests/test_loop_bench.py`` (start plan known answers); loop bench
       ``agreement_pct`` at every corner (row ``model_agreement``)
   * - A2
     - At fast the settle run stopped on a 2.5e-22 s time step, and its TDC
       word jumped by two steps against half a step of skew, because the time
       step reached 20 to 45 ps through a conversion at the default reltol.
     - serious
     - reltol 1e-4 in the settle bench's TDC step run and settling run, as in
       the tdc bench.
     - settle bench at fast (row ``settle``)
   * - A3
     - The spur figure follows the net fine-code change across its window, so
       two starts of the same loop read −81 and −118 dBc.
     - minor
     - Each update period's coefficient fitted as P + G·Δc and the spur
       taken from P (V7).
     - loop bench rows ``spur_78``, ``spur_156``; ``tests/test_measure.py``
   * - A4
     - With fixed-seed mismatch, one of five samples puts the TDC's zero code
       at +1.5 at every corner, and the dither ratio against the pair's mean
       step leaves 0.9 to 1.1 in 6 of 15 samples.
     - serious
     - Arbiters at four times the gate area and a start-stop swap (V9), held
       off from reset (W6).
     - tdc_mismatch bench, three samples a corner (rows
       ``tdc_zero_mismatch``, ``tdc_step_mismatch``,
       ``tdc_dither_mismatch``); the misses are in ``signoff/pending``
   * - A5
     - The loop bench's and model bench's TDC step run and the closed-loop
       deck run at ngspice's default reltol, where the settle bench found the
       TDC's decisions following the time points. There the step reads 4.76
       against 5.91 ps at fast and 7.21 against 7.90 ps at tt, so the model's
       loop gain at fast is about 24% high.
     - serious
     - reltol 1e-4 in every TDC step run (V6). The closed-loop deck needs
       no change, because its 4 ps time step already resolves a conversion.
     - ``tests/test_loop_bench.py``; loop, settle and model benches'
       ``tdc_step_ps``

Review of the logic, model and corners
--------------------------------------

The logic, model and corner stage was read circuit by circuit, bench by bench
and script by script, with decks of its own: an AC run of the tank alone,
probes of the pair's current and of the tail, the arbiter's offset, ``.noise``
of the tail path, frequency pushing by the tail current, and the model with a
planted gain or sign error.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The tail device puts about 712 fF on the pair's common emitter at 2f0,
       so the pair's summed current carries 2.6 mA of 2f0 on 5.45 mA of DC and
       its own third harmonic sits at ψ_I = 99° where a square current gives
       180°. ψ at the collector reads 117° at tt.
     - serious
     - A 2f0 tail filter (coil model outside the drawn cell, cap_cmim bypass
       on the tail drain) before any tank change.
     - dco bench ``psi_i_deg`` and ``psi_deg`` at every corner and at both
       passives crossings (row ``dco_psi``): ψ_I 185 to 192°, ψ 169 to 181°
   * - V2
     - The second resonance lands at 3.2 to 3.5 f0, set by the collector
       loads and the uncoupled skin branches, and the base lags the collector
       by 13 to 14°.
     - serious
     - Cut the base lag, then a fixed collector cap_cmim and a 2-bit trim from
       coarse[4:3] that hold the peak at 3f0 within 5%.
     - The trim is built and held the ratio at 2.96 to 3.01, but the base lag
       is not cut, so the fixed cap is set for ψ and the ratio reads 3.31 to
       3.50 (row ``dco_res_ratio``, ``dco-base-lag`` in ``signoff/pending``)
   * - V3
     - The budget left out the tail's flicker turned into frequency, about
       −113 dBc/Hz at 1 MHz, so the DCO's figure of merit read −185 dB where
       the circuit gives about −177 dB.
     - serious
     - A budget term from ``.noise`` of the tail current with vb from the bias
       cell, times the pushing measured from two oscillator runs.
     - model bench ``jitter_ps``, ``dco_fom_db`` with the tail flicker term
       at every corner (rows ``jitter``, ``dco_fom``);
       ``tests/test_budget.py`` (tail term known answers)
   * - V4
     - The budget multiplied the mean of eight noise densities by Γrms² from
       the closed form (0.507), which hides the pair's noise at the zero
       crossings, and the isf bench read 0.784.
     - serious
     - The mean of Γ(θ)²·S(θ) over 32 points of the cycle, Γ(θ) the isf
       bench's measured ISF until the isf row is met, and the bias cell's
       power in the figure of merit.
     - ``tests/test_budget.py`` (a source gated to the zero crossings reads
       9/5 of the mean-density figure); model bench at every corner; ISF
       tables in ``model/params`` from the isf bench
   * - V5
     - The agreement was a share of the first error, and a run started in
       lock reads one TDC code throughout, so a fine gain of 0.5× read 7.9%,
       2× 15.7% and 0.01× 15.5%.
     - serious
     - A share of the transistor run's own phase movement, the model started
       from the whole deck's frequency, the DCO gain fitted from the run, and
       planted cases on a copy.
     - loop bench ``agreement_pct``, ``centre_offset_lsb``,
       ``dco_gain_fit_hz`` at every corner (row ``model_agreement``);
       ``tests/test_agreement.py`` (0.5× and 2× movement read about 50% and
       100%, a swapped one about 200%, no movement fails); planted model
       faults (``tests/faults/model_*.patch``, ``make agreement_faults``) on a
       recorded tt run: 41.90%, 82.28% and 205.55%, and a 1 LSB centre
       offset reported as +1.018 LSB
   * - V6
     - The loop and model benches' TDC step ran at the default reltol and read
       10 to 24% off, and the step deck's top bins stuck (37, 48 and 58 ps
       all read 19 ones at tt).
     - serious
     - reltol 1e-4 in every TDC run, the step fitted only on bins whose count
       changes, the stuck bins' cause found.
     - ``tests/test_loop_bench.py`` (stuck bins left out of the fit, reltol
       1e-4 in every step run); loop, settle and model benches'
       ``tdc_step_ps`` at every corner, recorded against the tdc bench's local
       step in the README. The stuck bins came from the step deck's 200 ps
       time step at the default reltol, not from the TDC
   * - V7
     - Every code step in a window of whole update periods adds the same term
       at 78.125 MHz, so the spur rows read the net code change (−81 dBc for a
       run that ends one code up).
     - serious
     - Each period's coefficient fitted as P + G·Δc, the spur taken from P.
     - ``tests/test_measure.py``, ``tests/test_loop_bench.py`` (a net step
       alone reads the floor, a step with a known glitch reads its sideband
       within 1 dB, twice the glitch and a swapped sign are told apart);
       loop bench rows ``spur_78``, ``spur_156``
   * - V8
     - The transistor loop ran without the dither that the budget and the
       model assume, because the co-simulation word had no dither bits.
     - serious
     - dither[1:0] and tdc_swap in the wrapper's word, the TDC's pins driven
       from it, every reading decoded with its dither and swap.
     - loop and settle benches at every corner with the dither on, every
       decoded error checked against the logic's own
       (``tests/test_loop_bench.py``, ``tests/test_rtl.py``); the swap is
       held off from reset (W6)
   * - V9
     - The middle arbiter's threshold σ of 2.7 ps and the input path put the
       TDC's zero at +1.5 in one mismatch sample of five.
     - serious
     - Arbiters at four times the gate area and a start-stop swap at the
       TDC's ports, toggled on every update, decoded as −(w + d) when
       swapped.
     - tdc_mismatch bench, three samples at tt in CI and five a corner
       outside CI (rows ``tdc_zero_mismatch``, ``tdc_dither_mismatch``);
       tdc bench ``zero_code_swapped`` (row ``tdc_zero_swapped``); logic
       bench case ``tdc_offset``
   * - V10
     - Smaller points: an integrator that wraps passed every logic case; the
       1 ps bandwidth moved by 0.04 MHz between seed sets; thin-oxide devices
       at full vcc when the DCO is off; V_CE of 1.65 to 1.78 V; the winding
       capacitors on global ground; div2 loaded by an HBT pair in the dco
       bench; the tail ratio and outbuf margins; div2's short tails; a dead
       vin_div branch.
     - minor
     - An integrator clamp case; the 1 ps figures as the mean of three seed
       sets. In the DCO rework: thick-oxide mirror switches, V_CE held by
       raising vb, winding capacitors on a vss port, div2 loaded by
       cml2cmos, longer div2 tails, no vin_div branch.
     - logic bench case ``integrator_clamp`` and a planted wrapping
       integrator (``tests/test_logic_bench.py``); model bench 1 ps figures
       of three seed sets; dco bench ``vce_max_v`` and ``tail_ratio_worst``
       at every corner; div bench at every corner

Review of the changed plan, after the logic, model and corners
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Over 8 updates from 1.5 steps the transistor phase moves only 0.14 to
       0.31 step, so a correct model whose centre is 0.25 LSB (12 ppm) off
       reads 35% against the 20% limit.
     - serious
     - The model starts from the whole deck's own frequency at the preset
       code, and the bench prints the centre offset as its own figure.
     - loop bench ``centre_offset_lsb`` (planted 1 LSB offset read as
       +1.018 LSB); the whole deck's frequency still moves by 34 ppm between
       the periods of its window (``deck-centre`` in ``signoff/pending``)
   * - Q2
     - A swapped conversion delays the divider's edge through the dither
       loads, so adding the dither back to the negated word gives x + 2d, a
       lock point 0.375 step off.
     - serious
     - e = −(w + d) when swapped and w + d when not, with the swap registered
       with its conversion, toggled on every update.
     - ``tests/test_rtl.py`` (register 7 decoded with the swap);
       ``tests/cases/logic/logic_lock.sv``; logic bench case ``tdc_offset``
       (zero mean skew in both swap states at ±1.5 steps of offset)
   * - Q3
     - A collector trim that starts at tt can only lower the resonance
       ratio, and the slow corner with slow passives reads 2.87.
     - serious
     - A fixed cap so that tt sits between trim 1 and 2, decoded from
       coarse[4:3].
     - dco bench ``res_ratio`` at every corner and dco_passives bench at both
       crossings (trim codes 1, 0 and 3 at the 5 GHz codes of tt, slow and
       fast)
   * - Q4
     - A low-pass on the tail gate that recovers within 0.5 µs removes only
       1.4 dB of flicker at 1 MHz.
     - minor
     - Device area and a lower mirror ratio from a larger reference.
     - *not yet covered*: the mirror ratio fell to 7.5, the quiet mirror was
       not merged (``dco-quiet-mirror``)

Review of the changed plan, after the loop proof repairs
--------------------------------------------------------

The plan with the start-stop swap chosen, the lock rule for the swap, the
co-simulation word with the dither and swap, and the changed verification
figures was worked through again with an update-domain model of the loop
(quantized TDC with dither and swap, α = 3/4, β = 2⁻⁸, first-order ΣΔ, 1.25
updates of latency). It read 0.91, 0.54 and 1.50 MHz of bandwidth at 4Δ at
tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The model's centre must sit within 0.1 LSB (5 ppm) of the whole deck's
       frequency, but the deck's frequency moves with the time step that
       each conversion forces. A 4 ns window with a conversion in it reads
       2 to 4 LSB off the run's mean, one without 1 to 2 LSB.
     - serious
     - Measure the centre over whole swap periods with the code held, or
       from the closed-loop run's own updates before the first correction.
     - *not yet covered*: the model takes the DCO gain fitted from the run
       and prints the centre offset (``deck-centre`` in
       ``signoff/pending``)
   * - W2
     - The correction and settled_lsb judged single words, which carry the
       TDC's offset o with alternate signs once the swap runs. At o = 1.5
       steps the correction of a sound loop read below 1 LSB or with the
       wrong sign in 65% of starts, and settled_lsb rose by about o.
     - serious
     - With the swap running, settled_lsb is the largest mean of a swap pair
       of acted updates, and the correction is the mean of y at the second
       and third updates less the preset, signed by the first two errors'
       sum.
     - ``tests/test_loop_bench.py``, ``tests/test_settle_bench.py`` (pairs
       about a settled value, a late excursion, a swapped sign); loop bench
       rows ``lock_tt``, ``lock_correction``; settle bench row ``settle``
   * - W3
     - The mean of a swap pair cannot see words of alternate sign, which is
       what a swap that never reaches the TDC gives, so lock rose on an open
       TDC loop in 20 of 20 pull-ins.
     - minor
     - Each word of a pair must also lie within twice the lock threshold.
     - ``tests/cases/logic/logic_lock.sv`` (+3.5 steps read in both swap
       states never locks; row ``logic_bench``)
   * - W4
     - The 39.0625 MHz code square wave that the swap leaves (−46 to −48 dBc
       and 0.17 to 0.22 ps at o = 1.5 steps) is seen by no spur row, and the
       mismatch bench's mean zero hides o.
     - minor
     - The mismatch bench prints o, half the difference of the two states'
       zero codes, and a project row holds its size to 1.5 steps. The
       residue is not yet a term of the budget.
     - tdc_mismatch bench ``offset_size_steps``, three samples at tt (row
       ``tdc_offset_mismatch``); the budget term is in ``signoff/pending``
   * - W5
     - The loop bench's budget of 40 CPU minutes is below its measured 38 to
       44, and a longer centre window would add 6 to 8 more at fast.
     - minor
     - The loop bench's ``minutes`` is set from the measured fast run.
     - CI run's wall time and every bench's CPU minutes in the README
   * - W6
     - Found while the swap was run on the model bench at every corner, after
       the review. With the swap on, the TDC offset that it turns (−4.75 ps,
       0.42 step, at slow from the step runs in both states) moves the two
       states' quantization grids apart against the quarter-step dither, and
       the 1 ps bandwidth at slow fell from 0.998 to 0.191 MHz against the
       specification's 0.4 MHz.
     - serious
     - None yet. The swap is held off from reset, so the loop reads the
       unswapped zero and the TDC's zero under mismatch is unmet again.
     - model bench at slow with the swap on (outside CI); ``swap-small-signal``
       and ``tdc_zero_mismatch`` in ``signoff/pending``

Review of the changed plan, for the Class-F3 tank
-------------------------------------------------

The tank plan with both windings at twice the impedance, the lead estimates
of the floorplan, the fine bank behind a series capacitor, a 3 nH tail coil
and the collector trim decoded from coarse[4:3] was worked through before it
was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Behind a series capacitor the fine bank's step varies 1.87 times over
       the code, so the loop gain and the model's binary bits no longer hold.
     - serious
     - The fine bank stays directly on the bases. The impedance raise, which
       needed the series capacitor to keep the fine step, is not built.
     - ``dco-tank`` in ``signoff/pending``
   * - C2
     - A 3 nH tail coil with the tail node's capacitance resonates near 2f0
       and reverses the filter's action.
     - serious
     - The tail coil stays at 1.5 nH with the 3 pF bypass.
     - dco bench ``psi_i_deg`` at every corner
   * - C3
     - The trim follows the code, so the band step at codes 8, 16 and 24
       grows by the trim's step and opens gaps between adjacent bands, and
       an off trim switch leaves its plates floating.
     - serious
     - Coarse bits 3 and 4 below binary by the trim's step, and every trim
       plate rests at vss through rhigh.
     - model bench ``band_gap_max_mhz`` and ``band_trim_XX_mhz``; dco bench
       range rows
   * - C4
     - The plan gave the transformer's coupling two ways (the element's
       0.70 and the 0.62 that the skin branches leave), which differ by 0.1
       in the resonance ratio.
     - minor
     - The design takes the coupling that an AC run of the tank gives.
     - dco bench ``res_ratio`` from the AC run
   * - C5
     - The series capacitor's rhigh gate return has no settling check after a
       code step.
     - minor
     - Not built, with the series capacitor (C1).
     - ``dco-tank``

Review of the changed plan, for the collector trim and the tail
---------------------------------------------------------------

The plan with coarse bits 3 and 4 below binary by their trim step, a fixed
collector cap_cmim for the trim's range, a tail current that spreads less over
the corners, the loop bench's divider clear at 2 ns and the model agreement at
the fine runs' step was worked through with hand models before the runs that
cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Peak V_CE follows vcc plus about 0.055 to 0.060 V/mA of tail current,
       so at fast (vcc 1.575 V) 1.6 V leaves 25 mV and needs a tail of at
       most 0.45 mA, far below what starts the core at slow. A smaller spread
       of the tail current alone cannot meet the row.
     - serious
     - Lift the pair's emitters instead: vb raised by 0.17 V with the tail
       cascoded from a wide-swing bias, so V_CE falls while V_BC keeps its
       margin.
     - dco bench ``vce_max_v`` and ``vbc_max_v`` at every corner and at both
       passives crossings (rows ``dco_vce``, ``dco_vbc``)
   * - D2
     - The model's centre comes from the window before the first correction.
       A fractional preset toggles the fine code there, and a start transient
       that has not died out shifts the window's mean, so a correct model can
       read 22 to 62% and a wrong gain can read under 20%.
     - serious
     - The loop holds one whole code until the first correction acts, which
       the fit checks. The divider chain's start transient is removed at its
       cause (the enable no longer steps the shared bias).
     - ``tests/test_agreement.py`` (code left before the first correction
       refused); loop bench ``agreement_pct`` at every corner. The centre
       still comes from one update interval, and on the divider branch's tt
       run a model at half the gain read 16.11%, a miss
       (``model_agreement`` in ``signoff/pending``)
   * - D3
     - The printed centre offset is zero by construction once the model
       starts from the run's own frequency, and an offset of the loop run
       from its preset run (2 LSB) lets a model at half the gain read 17 to
       19%.
     - minor
     - The deck's own frequency is printed against the run's centre
       (``deck-centre``); a planted offset with half the gain is not yet a
       case.
     - *not yet covered* (``deck-centre`` in ``signoff/pending``)
   * - D4
     - Coarse bits 3 and 4 below binary take about 3 trim steps (42 MHz at
       tt, 54 MHz at slow) out of the coarse span, and the range at fast and
       slow was not checked again.
     - serious
     - The range rows are run on the new bank at every corner and crossing.
     - dco bench ``fmin_ghz``, ``fmax_ghz`` at every corner; dco_passives
       bench at both crossings


TDC steps next to the middle arbiter
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Swept at fast, the steps beside arbiter 12 are a quarter under the mean,
       so the 1 ps bandwidth reads 2.37 MHz.
     - minor
     - A fast head cell on each TDC input, swept thresholds.
     - model bench row ``bandwidth_1ps_fast``
