Design review
=============

The plan was broken by working concrete cases through it before any circuit
was drawn, and again after each change of the architecture. Each finding below
names the case that fails, its severity, the fix that is now in the design and
the test or run that covers it. A finding whose cover belongs to a later stage
is marked *not yet covered*, with that stage, and its part stands in
``signoff/pending``.

The stages are: first closed loop at typical (this release), logic and model,
every corner, drawn DCO core, duty-cycle corrector and datasheet.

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
       sweeps of start phase and band residual *not yet covered* (logic and
       model)
   * - R3
     - Bands 21 to 28 MHz apart put 5.000 GHz up to 2.8 counts from the
       nearest band, so "within one count" set cal_fail for 31 to 46% of
       parts.
     - serious
     - Keep the better band of the final bracket, accept it within 4 counts.
     - *not yet covered* (logic and model: logic bench band-table cases)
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
     - *not yet covered* (duty-cycle corrector stage)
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
     - sigma-delta in ``rtl/``; in-lock jitter term *not yet covered* (logic
       and model)
   * - R8
     - α = 1, β = 2⁻⁷ give 2.10 to 2.48 MHz bandwidth at the fast corner.
     - serious
     - α = 3/4, β = 2⁻⁸, with the 1.25-update latency in the loop formulas.
     - defaults in ``rtl/``; bandwidth rows *not yet covered* (logic and
       model)
   * - R9
     - A 6 µs transistor settle run converting on every edge cost about
       56 minutes a corner.
     - serious
     - Start gated by clk78, NAND arbiters, a 4 µs settle run, bench minutes
       set from measured cost.
     - measured bench times in the README; settle bench *not yet covered*
       (every corner)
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
     - dco bench ``overlap_pct`` at every corner; drift case *not yet
       covered* (logic and model)
   * - M4
     - A 20 ps bandwidth stimulus is 1.7Δ at slow.
     - minor
     - Stimulus of 4Δ (see also S1).
     - *not yet covered* (logic and model)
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
     - *not yet covered* (logic and model)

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
     - *not yet covered* (logic and model)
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
     - *not yet covered* (logic and model)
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
     - *not yet covered* (every corner: settle bench)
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
