Design notes
============

Each note is a failure met while the blocks were designed, with its cause and
the fix now in the design.

Logic and co-simulation
-----------------------

**A 36-bit d_cosim port hung ngspice.** The Icarus shim of d_cosim packs each
Verilog port into one 32-bit word, so ngspice hung with no output on a wider
port. The wrapper splits the inputs into a 27-bit and a 9-bit port. ngspice
still sees one input list.

**ngspice lowercases the d_cosim model path.** The path in ``sim_args`` is
lowercased even inside quotes, so a model under a folder with capitals failed
to load with only a warning. ``scripts/cosim.py`` writes the path relative to
the run folder and refuses an uppercase one.

**d_cosim outputs start at zero.** Every output is zero through the operating
point, so the enables would have been low and the codes zero at the start of a
run. The wrapper XORs its outputs with the preset, the netlist inverts each
preset 1-bit, and the preset is held until the hand-over to clk78.

**A failed model load passes silently.** ngspice exits 0 with the logic
outputs frozen when d_cosim cannot load the model. Every loop run checks its
log for the hand-over line and for d_cosim errors, and fails without them.

**The first filter did not meet timing.** Popcount, unwrap, K·|n|, α·e, the
add, the clamp and the sigma-delta in one chain took 11.3 ns at typical, with
4.9 ns of negative slack at the slow corner. The count error was made linear
in a saturated 5-bit pull, αK and the offsets come from registers, the integral
step is held one clock and the sigma-delta state is added ahead of the error.
Synthesis alone now shows about −0.5 ns at the slow corner before repair,
which the flow stage must close.

**Vectorless power read 32 mW.** OpenSTA's propagation from the inputs piled
transition densities above one a cycle in the XOR trees. ``scripts/logic_power.sh``
states a global activity of 10% instead.

**The duty calibration searched the wrong way.** The first state machine kept
a trial bit when the comparator read the duty as high, so both searches pinned
at an end and set cal_fail on a sound buffer in the model. A higher dcc_code
widens clk_out_p's high time and dcc_out high means a high duty, so a trial
bit is now kept when dcc_out XOR dcc_swap is low. The logic bench's
duty_comparator case and the lock cases' trim to 50.05% cover it.

**A duty failure is not a band failure.** The model first asserted that lock
never rises with cal_fail, which a stuck comparator broke after lock, by
design. The assertion now holds lock against the band-search failure (status
bit 3) alone, and status bit 4 flags the duty failure.

Output buffer and duty-cycle corrector
--------------------------------------

**Thick-oxide tails skewed the edges.** The first-stage emitters move at
10 GHz, and large thick-oxide tail mirrors dumped milliamps into the pair at
every crossing, so the detector null sat 1.3 to 1.9% from the crossing duty.
Thin-oxide tails behind a lift resistor have a tenth of the drain capacitance.

**Sharp first-stage edges made the detector disagree with the duty.** With
RC-exponential edges, a trim offset puts the two crossings on different slopes
and the limiter's mean stops tracking the crossing duty. The first stage is
filtered to nearly a sine (400 Ω with 107 fF), which leaves 0.45 to 0.65%.

**The comparator had memory.** SR gates driven straight from the latch loaded
one node more than the other, which gave over 3 mV of memory. Equal inverters
in front of the hold gates remove it. Kit inverters there let the losing node
dip to 0.55 V and glitch the output, so the inverters are custom, switching at
0.36 to 0.48 V.

**ngspice stopped at comparator clock edges.** About 4 runs in 10 ended with
"timestep too small" at a clock edge. Wire loads on the latch's inner nodes and
a 400 Ω rppd between the clock inverter and the latch removed the failure.

**The comparator offset was too large.** Early seeds gave up to 14 mV. A wider
preamplifier pair with 4 kΩ loads and larger latch devices brought it to 4 mV
or less, and the two swap states cancel it.

**DAC switches saw oxide stress.** The trim nodes reach 1.46 V at the fast
corner, across an off thin-oxide switch. Thick-oxide switches starved the
cells at the slow corner (7.9 LSB of DNL), so thick-oxide cascodes with their
gates at vdd now protect thin-oxide switches.

Oscillator
----------

**A voltage-biased pair has no swing control.** With a fixed vb and no tail,
the pair either never started (60 Ω degeneration) or grew into saturation with
V_BC near 0.85 V, where ngspice stopped on a NaN in the HBT self-heating
(25 Ω or less). At 40 Ω the working window was 50 mV of vb, narrower than the
±11% spread of tank resistance across the bands. The core now has an nMOS tail
mirrored from a PTAT reference off vb, and its swing no longer depends on vb.

**A coarse bank on the collectors could not tune.** A strong third-harmonic
peak with a 0.45 step-down needs about 80% of the tank capacitance on the
secondary. Collector capacitance then retunes the 15 GHz resonance rather than
the carrier, so both banks sit on the bases. ζ stays above 0.18 across the
bands because the third-harmonic peak is broad.

**.ic on a tank node drove the coil.** ngspice holds the node through the
operating point, so the coil carried about 0.27 A of DC and the collector
swung 4 V in 5 ps. The dco bench starts each run with a 25 mA, 20 ps charge
kick across the collectors instead. The loop bench holds only a 10 mV split.

**The primary resonated in common mode at twice the carrier.** With uncoupled
half-coils the common-mode resonance fell near 10.9 GHz, each collector carried
0.21 V at the second harmonic, and V_BC reached 0.76 V. The half-coils now
couple by −0.5, which cuts the common-mode inductance threefold.

**Wide varactors had a Q of 1.5.** The rfmode=1 model gives every instance a
fixed 40 Ω gate resistance, so a 144 µm device cut the tank resistance by 20
to 30%. Each bit repeats one 0.25 × 0.18 µm unit by m, which has a Q near 40.

**Pulling vb low made start-up slow.** Pulling vb to ground also discharged
about 25 pF of base capacitance, which the bias output took about 100 ns to
recharge. en now switches only the tail.

**The swing varied 1.7× across the bands.** The tank resistance rises from 160
to 260 Ω from the lowest band to the highest, and V_BC reached 0.51 V at the
top. coarse4 and coarse3 step the tail reference to flatten the swing.

**The slow corner sat on its limits.** The first slow run gave 0.407 V of V_BC
and ζ of 0.155. vb's PTAT offset went from 0.28 to 0.23 V, the degeneration
from 5 to 2 Ω and the collector capacitor from 85 to 60 fF, which lines the
third-harmonic peak up with the upper bands.

**The bias cell parked with no current.** An nMOS that sensed the cell turned
on at 0.33 V, before the bipolar cell conducts. Only a transient with en rising
showed it, because the DC operating point hid it. A quarter-size pMOS mirror
leg now senses the cell current, and the cell starts in 40 to 80 ns.

**The frequency drifts after the kick.** The HBTs' self-heating settles for a
few nanoseconds, so the frequency drifts by 0.5 to 1 MHz a nanosecond and
short runs read a few MHz low. The fine gain and overlap figures are hardly
affected, and the loop bench refines its fine code on a longer run.

**The PTAT tail reference overdrove the pair when hot.** It gave 1.7 times
the swing at 125 °C that it gave at −40 °C, and the pair reached 0.49 to
0.56 V of forward V_BC fast and hot at low supply. vb now comes from a
1.23·Vbe multiplier plus about 50 mV of PTAT drop (since raised, see below), so the reference rises only
about 9% over temperature, and the reference current is 5% lower. That
crossing now reads 0.369 V (dco bench on 22873ee).

**The tail missed its mirror ratio at equal drain voltage.** A 96-finger tail
against a 2-finger diode delivered 7.5% above its ratio, because the finger
counts differ. The tail is now 60 copies of a 4-finger unit at L = 1 µm
against a reference of 4 units (ratio 15), with a 0.3 kΩ drop that brings the
reference's drain near the tail's. The ratio still falls to 0.947 at the slow
corner's lowest band, where the tail's drain sits lowest, and to 0.940 at slow
and cold (listed in ``signoff/pending``).

**The tail gate slowed the start.** The 10 pF tail gate, fed from a reference
of one unit, settled in about 15 ns and stretched the start from rest to
36 ns. A reference branch four times larger brings it to 11 ns at typical.

**Stepped codes in one dco transient did not settle.** Each bank step pulls vb
down by 0.16 V and the swing needs more than 15 ns to recover, so 2 ns
segments read band 16 at 4.57 GHz where separate runs read about 4.91 GHz.
With 30 ps code edges the sweep also stopped once on a 5e-24 s time step. The
band ends come from separate 2.5 ns runs, each from its own operating point,
and agree with the former 3.5 ns runs within 0.7 MHz at typical.

**A device current was written as one constant.** In ngspice ``reset`` clears
the save list, and a ``+`` continuation is not read inside ``.control``, so
the tail currents were first written as a constant. The save is repeated after
every reset, and the dco post script fails on a constant current or
saturation voltage.

**Raising vin_buf moved the triode region to the second stage.** vin_buf at
Vbe plus 0.15 V left outbuf's first tail at 0.11 V at fast, under its 0.14 V
saturation voltage. At Vbe plus 0.25 V the first tail holds at every corner,
but the larger first-stage current pushes the second tail into triode at slow
(0.047 V short) and at two crossings (listed in ``signoff/pending``).

**The collector peak followed vcc and the tail current.** With the first
cut's tail the pair's worst V_CE read 1.615 V at tt and 1.777 V at fast
against the HBT model card's 1.6 V. Peak V_CE grows by about 0.06 V a
milliampere of tail, and the tail current at the 5 GHz code spread from 3.8 to
7.0 mA between slow and fast, mostly because the band level boost follows the
code (1.0 times at slow, 1.6 at fast) and rppd moves 22% between the corners.
No kit resistor moves the other way, and a current low enough for fast would
not hold ζ at slow. vb is now 1.33·Vbe plus 142 mV, about 0.16 V higher,
which lifts the emitters, the band levels are cut to +31% and +13%, and the
tail is cascoded. V_CE reads 1.393 V at tt and 1.531 V at fast (dco bench on
the tail branch, 0975d46).

**The reference diode's drain did not follow the tail's.** A fixed 0.3 kΩ drop
set the diode's drain, and the tail's drain moves with each band's swing, so
the tail delivered 0.921 of its ratio at slow and 125 °C. A wide-swing
cascode on the tail and one on the diode, biased from a denser device, hold
the two drains equal at every band, and the ratio reads 0.995 to 1.016 at
every corner and crossing run. The mirror ratio fell from 15 to 7.5, which
doubles the tail gate's charging current.

**The tail overshot at enable.** When en rose, the mirror drain fell from vcc,
kicked the reference node through the mirror's gate capacitance and dipped the
cascode bias, and the tail overshot by 32% in the start run at fast (V_CE
1.642 V). The mirror current now flows into a dump switch while the DCO is
off, so the drain waits near 1 V, and a 0.6 pF capacitor holds the cascode
bias. The overshoot is about 3%.

**A quiet mirror was too slow to start.** A 1:2 mirror of long pMOS with a
larger reference lowered the tail flicker term by 2.2 dB at 1 MHz at tt, but
its tail gate, 4.5 times larger, did not charge within the dco bench's 45 ns
start run at slow, and 40 to 57% of that noise came from vb of the bias cell.
It was not merged.

**The second resonance at 3 f0 left ψ at 130°.** With the collector trim
holding the second resonance at 2.96 to 3.01 f0 at every corner and crossing,
ψ read 129 to 137° (dco bench on the tank branch, 3e3ce75). The base lags the
collector by about 13°, so the fundamental runs below the collector's
impedance peak by that angle, and the third harmonic needs the second
resonance near 3.45 f0 to square the wave (ψ 133.7, 159.4, 176.6 and 186.8°
at ratios 2.99, 3.21, 3.44 and 3.69 in 1 ps runs at tt). The collector
capacitance is set for ψ near 180°, and the ratio row stays unmet until the
base lag is cut.

**The trim step opened band gaps.** The collector trim adds about 14 MHz to
the band step at codes 8, 16 and 24, where coarse[4:3] changes, and a model
scan with 5 GHz in such a gap ended in cal_fail under the band search's
acceptance of 4 counts. Coarse bits 3 and 4 are now smaller than binary by
their trim's step, and the extra step reads +0.2, +1.0 and +1.4 MHz at tt
(model bench on 3e3ce75).

**A signoff condition cannot pick the kit's passive sections.** A row's
``at`` sets parameters, temperature and supplies, and a deck bench refuses
``res`` and ``cap`` keys that its deck does not use. The dco_passives command
bench swaps the kit's resistor and capacitor sections in the header and runs
the dco_cross deck, so the passives crossings have rows of their own.

Dividers
--------

**The div2 clock pair ran forward biased.** The first div2 passed about a third
of the collector swing to the clock bases and read 0.44 V of forward V_BC at
typical and 0.42 V at −40 °C. The clock pair's collectors sit a Vbe below vcc,
its bases at vin plus the clock peak, and the latch outputs sag 40 to 50 mV at
each clock edge. A 150 fF shunt against the 40 fF coupling capacitor now passes
about a tenth of the swing, and every HBT of div2 is Nx=8. The div bench reads
0.23 to 0.31 V, and div2 still divides down to 0.25 V of collector amplitude.

**The div2 tail lost its headroom on the real bias.** An internal divider
lowered the clock bias by 25 mV against an emulated vin, and the real bias
gives vin about 40 mV lower still, so the tail fell to 0.083 V at the fast
corner. The divider was removed, and the tail sits at 0.11 to 0.14 V.

**div16 skipped states at the slow corner.** An inverter sat in every
stage-to-stage path, and the kit clock gate cut the clock's high phase to
about 117 ps. Each TSPC flop now feeds the next straight from its qb node with
alternating sense, and the clock gate and driver are sized for matched edges.

**cml2cmos stuck at the slow corner.** A self-biased inverter and one gain
stage with keepers gave 0.49 to 1.16 V at 84% duty, because the first stage's
gain at 2.35 GHz was about 2. A third stage was added and the keepers moved to
it.

**A stop time off the 4 ps grid aborted the slow run.** With the stop at
36 ns, the last step was 5e-24 s and ngspice aborted in an HBT. The div bench
stops at 36.002 ns.

**A reference edge on the 4 ps grid aborted the slow run.** In CI the slow
div run then stopped at 34 ns, on the reference edge there, with a 5e-24 s step
and the same HBT named. The reference edges lay on the 4 ps grid (2 ns plus
whole periods of 6.4 ns). Moved 1.3 ps off the grid, the slow run completes
(count 32, signoff sim of the div bench at slow).

**div2's clock pair forward-biased at the cold end.** At 1.425 V and −40 °C
the data pair's Vbe left the clock pair's collectors at 0.55 V, so any bias
that gave the tail 0.1 V put 0.46 V of forward V_BC on the clock pair, and the
divider stopped. Three transistor levels do not fit that supply. The clock
pair is now nMOS, biased from the tail mirror's reference, and the tails sit
at 0.18 to 0.31 V over every corner and crossing (div bench).

**CML swing rose with temperature.** rppd loads turned the bias current, which
rises with temperature, into 0.17 V of swing at −40 °C and 0.45 V at 125 °C.
rhigh loads, whose resistance falls with temperature, hold the swing at about
0.25 to 0.36 V in div2 and cml2cmos.

**cml2cmos stuck at slow and cold.** The self-biased inverters had less than
unity gain at 2.35 GHz with 0.2 V in. An nMOS gain stage with rhigh loads now
lifts the signal to about 0.5 V first.

**No operating point at fast, hot and low supply.** With the divider enabled
its floating dynamic nodes stopped the operating point from converging. The
div bench now raises div_en 0.3 ns after the start, as the sequencer does.

**Pulse edges stopped the slow runs.** The reference pulse's corners force
time-step breakpoints, and slow runs failed to converge on the edge at 34 ns.
The div bench drives refbuf from a sine, which sets none.

**The retime sample sat next to a transition.** With five inverters of delay
the slow sample landed 10 ps before the next state change. Three inverters
and a separate buffer for div16's output leave at least 122 ps either side
(div bench at every corner and crossing). One inverter delay spans about 125
to 230 ps over the corners, so the plan's 200 ps either side cannot be held
with an inverter chain.

**The divider's enable kicked the shared bias cell.** div2 and cml2cmos
disabled themselves by pulling their mirror diodes low, so div_en stepped
ib_c2c from 0.03 to 0.82 V and ib_div from 0.54 to 0.89 V. Through the output
pMOS's gate-drain capacitance the bias cell's mirror gate rose 4.4 mV and
recovered with a time constant of about 18 ns, vb dipped 4.6 mV, and the
chain's delay drifted by about 1.1 ps every 12.8 ns from 22 ns after the
enable. Holding the mirror gate at its settled value removed the drift, and
div2's self-heating (0.34 K, about 5 ns) and cml2cmos's self-biased inputs
(about 2 ns) did not account for it. Both blocks now keep their diodes
conducting and switch the tails' sources, so the bias outputs hold their
levels. The drift reads 0.03 to 0.09 ps every 12.8 ns at tt, slow and fast in
scratch decks of the divider branch (71508b4), and 0.23 ps at slow and −40 °C
(listed in ``signoff/pending``). outbuf still disables itself the old way.

TDC
---

**A bare step capacitor did not track switched dither loads.** With a plain
cap_cmim in the slow cell and the dither capacitors behind a transmission
gate, the dither step over Δ/4 fell about 10% from typical to slow and cold
and rose 6% at fast, because the gate follows the MOS corners and the
capacitor the MIM corner. The slow cell now reaches its cap_cmim through the
same gate, switched on, and the ratio stays within 1.017 to 1.051.

**start0 missed part of the dither.** The dither loads also slow the start
edge, which adds delay in the first line cells, so the shift read at start0
was about a fifth smaller than at the first taps. The dither stage was
enlarged from 2.2 to 2.6 times the first inverter, and the bench reads the
step at the first fast and slow taps.

**A bottom-plate switch was rejected.** With the capacitor on the node and an
nMOS from its bottom plate to vss, the dither ratio was 0.42 at typical and
18% higher at slow and cold, because the floating plate's junction
capacitance sets the off-state load.

**The gate in every slow cell raised Δ by about 15%.** Δ is 8.6 ps at typical
and 12.4 ps at slow, still inside 15 ps, and the loop bench takes its gain
from its own step run.

**The tdc bench was too long for a fault.** Two passes with 31 conversions cost
10 to 13 CPU-minutes a corner, because one conversion cycle costs 21 to 25 s
on a loaded machine. The bench that holds step, range and zero code now runs
three sweep points and four conversions one step apart around each end that
the sweep predicts (about 5 CPU-minutes), and a second bench takes the
13-point sweep and the dither codes.

**The steps next to the middle arbiter were a quarter narrower than the
mean.** The first slow and fast cells of each half were driven by the dither
stage's sharp edge, while every later cell sees the edge of a line cell. A
slow cell's output edge is slower than a fast cell's and lengthens the next
slow cell, so the first stage's difference was the smallest of the line. At
fast the steps either side of arbiter 12 read 4.25 and 4.43 ps against a local
step of 5.36 ps, and the loop's 1 ps bandwidth with those thresholds read
2.37 MHz (threshold sweep outside CI on the circuits of abbc5ae, every bracket
within 0.48 ps, and the model at the model bench's fast parameters). A fast
head cell on each input now gives the first
cells a line cell's edge, and the steps of arbiters 8 to 16 read 5.27 to
5.85 ps at fast (model bench on 9c2b7e7, outside CI). start0 then drives one cell instead of two lines and an
arbiter, so the dither stage's first inverter came down from 3.5 to 2.4
times the slow cell's to keep the dither step at a quarter of Δ.

**The sweep's skews did not land where they were aimed.** The skew at the
TDC ports differs from the programmed skew by a delay that drifts by about
0.4 ps over a run as the reference coupling settles, follows the skew by a
few tenths of a picosecond and carries about 0.2 ps of time-step noise. Aimed
with the delay of the nearest conversion, probes kept landing outside
brackets of 0.3 to 0.5 ps, and three arbiters were still open after ten
rounds. The delay is now fitted as a term for each place in a run plus a
quadratic in the skew, corrected by the residual of the nearest conversions,
and an arbiter whose bracket did not narrow gets another conversion.

Loop bench
----------

**A current kick at the top level could not reach the tank.** The loop bench
first kicked the tank with a current source on the collectors inside the top
level, and the operating point failed. It now holds a 10 mV split on the
collectors through the operating point with ``.ic``, as the div bench does.

**The Johnson counter had no operating point.** With its clock at a DC level
the TSPC stages give dynamic nodes with no DC path, and the operating point of
any deck holding div16 failed. ``.options rshunt=1e9`` gives every node a
1 GΩ path to ground.

**The whole transistor loop is slow.** The full deck holds about 1,300
transistors, 744 of them in the TDC, and costs about 0.1 s a time point with
PSP103 through OSDI. At 50 points a 5 GHz cycle, 40 reference cycles take well
over an hour a corner. CI therefore runs ten reference cycles started near
lock, as the specification allows for a run over 30 minutes, and ``make loop``
runs the 40 cycles.

**The operating point failed at some fine codes.** In CI the loop bench at
typical stopped on the oscillator deck with coarse 17 and fine 495: every node
of the operating point was NaN, after the HBT self-heating model reported a
NaN temperature and the matrix went singular at a varactor's internal node,
although vb had a nodeset and the neighbouring codes converged. Nodesets on the
bias cell's pgate and core_a fixed that code, and the next run failed the
same way at fine 479; the whole deck's operating point failed with KLU and
converged with the sparse solver, or with KLU and fewer nodesets. The failure
follows the Newton path, not the circuit. The loop bench now finds one
operating point of the oscillator deck with no kick (an ``.op`` run, trying a
short list of codes), then starts every oscillator deck from all of its node
voltages as nodesets, and the whole deck likewise from its own saved
operating point; a deck whose operating point fails with KLU runs once more
with the sparse solver, and both logs are kept.

**The divider started off its planned phase error.** A cut loop run at
typical, planned for a first error of 3 steps, measured the divider 26 to 36 ps
late at half supply and read a first TDC error of +6.5 steps. Two causes were
found in the bench: it carried the skew from the open-loop run back to the
start with the frequency of the refined code where it needed the run's own
(a few MHz over 12.8 ns is about 10 ps), and it left out the phase that the
refined code gains or loses before the start. Besides, the skew between the
two nets at half supply is not the TDC's zero. The estimate now carries both
terms, and a second open-loop run, the closed loop's own deck up to its first
update, reads the TDC word that the logic will see first; the reference then
moves by whole steps from that reading.

**The first closed loop drifted out of lock.** The ten-cycle run at typical
started at +1.5 steps and read +0.5, −0.5, −1.5 and −2.5 in the next four
updates, with 32.02 DCO cycles in every reference cycle. Two causes: the fine
code was refined with the mean gain of fine bits 0 to 3, which is 3.75 LSB and
not one, so the code moved 3 codes where it needed 11 and the DCO ran 1.8 MHz
fast; and the reference buffer's edges drifted. Its input is AC coupled
(0.49 pF into 100 kΩ, 49 ns), and from an operating point with the source low
the period of its output ran 1 to 2.7 ps long a cycle for the first 80 ns
(refbuf alone at typical). With the proportional path alone (0.75 LSB a step),
a frequency error of 1.8 MHz would hold the phase about ten steps out. The
bench now refines with the mean step over the whole fine range, takes the
integrator preset from the frequency of the closed loop's own deck at the held
code, and starts the coupling capacitor at its steady state (the input at its
self-bias less vdd/2), which leaves the period within 0.07 ps.

**The placement lands one bin off at the slow corner.** The first loop bench
moved the reference by whole TDC steps from the first reading, with the step
fitted on the TDC step deck. At slow that fit gave 14.4 ps, while three
placement runs in the whole deck read bins of about 9.6 ps, so the slow run
started at +2.5 steps for a planned +1.5 (CI run of commit 400e195). The
placement runs are gone: the first error is now placed from the preset run's
edges, and the loop bench fails when its first reading lies more than one
step from the plan or has the other sign.

**Stepped codes in one oscillator run drift.** A step of either code shifts
the bases' bias, which then settles over tens of nanoseconds, so fine codes
511, 255 and 511 in one run read 5.058 and then 5.035 GHz. Each code now runs
7 ns from its own operating point, at most six runs, and the fine gains come
from a quadratic through codes 0, 256 and 511.

**The whole deck's operating point failed with KLU.** From the oscillator
deck's node voltages KLU found a singular matrix. The preset run falls back
to the sparse solver, and the loop run starts from the preset run's initial
solution, which then converges with KLU.

**Stray divider edges read as a saturated error.** The divider leaves its
operating point in no valid state and fires stray edges up to 4.4 ns after the
start. One that falls while the TDC is armed reads −12.5. The start planning
refuses such a conversion, and with the clk78 phase it pushed the first clean
conversion out to about 20 ns at every corner (CI run of commit 52e7d75), so
each loop run simulated 13 ns more than it needed. The loop deck now holds the
top level's div_en low until 0.3 ns, as the div bench does, and the divider
counts from its clear state: div2 and cml2cmos start about 2.7 ns later and
the first divider edge follows near 6.1 ns with no stray edge before it (open
runs of the whole deck at tt, slow and fast). The first conversion now lies
near 6.2 ns. On the chip the sequencer's 0.5 µs wait after the enables covers
the same start.

**XSPICE devices cut the whole deck's time step.** ngspice lowers trtol from
7 to 1 in any deck that holds an XSPICE 'A' device (d_cosim, the bridges or a
lone d_pullup) unless ``xtrtol`` is set. The whole deck then took about 40%
more steps than the oscillator deck at the fast corner, nearly all of them at
the DCO's peaks, and it ran 2.5 MHz faster than the oscillator deck at the
same code, which the preset had to allow for. The loop deck sets xtrtol to 7,
as the oscillator and TDC decks run. The two decks then agree within
0.01 MHz at fast and 0.6 MHz at tt, while at slow the whole deck still runs
5.3 MHz faster (loop bench on commit 725c1fa and its successor). The preset
comes from the whole deck's own frequency, so the loop starts on it at every
corner.

**A held reference level moved the first edge.** To choose which reference
edges convert, the first loop bench delayed the reference by up to two
periods and held the source low until then. Over 7.1 ns the AC-coupled input
drifted off its steady state, and the first edge came 7 ps early, so the
typical run read +3.5 for a planned +1.5 (loop bench at typical, commit
5e0f269). The delay now stays within one period, and a delay past half a
period starts the source high, so no level is held longer than its half
period. The logic is released just before the first clean conversion
instead.

**The TDC step deck read a step low against the whole deck.** Two kit inv_2
drove its stop, where div16's own output stage drives the TDC in the top
level, and the arbiters switch away from half supply, so the slower edge
reads another zero. The step deck now drives stop with div16's output stage
sizes and the top level's wire loads.

**clk78 came up in the other phase.** The loop run at slow planned its
first conversion at 20.7 ns from the preset run's clk78 edges, and the TDC
converted at 14.3 ns and every 12.8 ns after it instead (loop bench at slow,
commit 49ef87f). The same happened at fast once the first conversion moved to
6.2 ns: it came at 12.6 ns. refbuf's divide-by-two flop has no preferred state
at the operating point, and it settled high in one run and low in the other,
which picks the other reference edges. The divider meets every reference edge
at the same skew in lock, so the first error still read as planned. The loop
deck now starts the flop's slave node, which is clk78, high in every run.

**The loop's operating point fails with KLU at typical.** From the preset run's
initial solution, and from the oscillator deck's, KLU reaches a singular
matrix at a varactor's internal node after gmin and source stepping, and the
16-cycle run falls back to the sparse solver, which cost 40.3 CPU minutes
against 28.8 at slow (loop bench on 49ef87f). With the divider held clear,
clk78 started high and trtol at 7, the tt run's operating point converged with
KLU and its closed loop took 29.5 CPU minutes (loop bench on 7a5e03c). No
single change was shown to be the cure, so the fallback stays.

**The divider missed a cycle at the DCO's start.** With its clear released
at 0.3 ns, while the DCO swing was still tens of millivolts, div2 counted one
cycle fewer in the closed-loop run than in the preset run, which differs from
it by one fine code from time zero. Every divider edge then came one DCO
period late, and the first error read 12.5 steps where 1.5 were planned
(loop bench at tt on ca21f95, in a CI run and again outside it). The clear is
now released at 2 ns, when the swing is at least half its final value
(517 against 582 mV at tt, loop bench on 4076de4), which the preset run
checks, and the first error read 1.331 steps from the edges.

**The DCO gain fitted from the loop run followed the divider, not the DCO.**
After the divider's clear the chain's delay keeps falling by about 1 ps an
update for tens of nanoseconds. In the tt run the frequency counted from the
divider edges exceeded the DCO's own (from the collector zero crossings) by
about 430 kHz at 29 to 35 ns and 40 kHz at 67 to 74 ns, while the loop moved
its code by one or two steps, so the fitted gain read −60 kHz a code (loop
bench on 4076de4). The model now takes the fine runs' local step, because the
bank repeats one unit and its bits are binary on transistors too, and the
fitted gain is printed beside it. The agreement then reads 92.57% at tt, and
the settling itself is an open item (``signoff/pending``).

Model, isf and settle benches
-----------------------------

**One kick a run cost 25 CPU minutes.** The isf bench's 64 kicks at 200 points
a cycle, each in its own run, would take about 64 × 2.5 ns of the oscillator
deck. Four runs of 16 kicks, about 4.3 cycles apart and stepping a third of a
cycle each time, give the same ISF: on the ideal LC tank the two forms differ
by at most 0.013 at the same phase, and three single-kick runs on the DCO read
0.590 to 0.597 where the 16-kick run reads 0.588 (isf bench at tt). The
bench fits each kick's phase step with a decaying drift, because the phase
keeps moving for about three cycles while the swing recovers.

**The model read the loop's 1 ps bandwidth a third low.** The model bench
placed the TDC's thresholds at the measured zero plus (k − 12) steps from the
step run. Below one step of input the quarter-step dither spreads the phase
error over the arbiters next to the middle only, so the loop's small-signal
gain follows their steps, which were narrower than the mean. At fast the
model read 1.37 MHz with the uniform thresholds and 2.37 MHz with the swept
ones (model at that corner's parameters, circuits of abbc5ae). The model
bench now sweeps arbiters 8 to 16 to a quarter picosecond at every corner.

**The model bench's short runs read the band low.** With the loop deck's
10 mV start, a 2.5 ns oscillator run read 17 MHz low, because the swing was
still growing. The model bench kicks its oscillator runs with the dco bench's
25 mA charge and then reads within 0.5 to 0.6 MHz of the settled frequency.
It also starts on the sparse solver, because KLU found no operating point at
3 of 7 codes at tt and each failed try cost a whole run.

**An edge from a B-source missed the TDC's step.** The settle bench first made
the divider edge with a B-source on the accumulated phase. A B-source sets no
breakpoint, so with a 200 ps step limit the edge landed up to 8 ps off, about
one TDC step, and at 25 ps steps the run was too slow. XSPICE oscillators at
f/32 schedule their own edges, and the deck keeps the TDC step deck's 200 ps
limit.

**The settle bench read the first word one update late.** The logic acts on a
word one update after it samples it, and the first decode paired each
reading with the wrong conversion, so a run planned at 6 steps read 7.5 and
failed its first-error check. The bench now checks every reading against the
logic's own trace.


**The model disagreed with the transistor loop by 42 to 44%.** The loop bench
read its first conversion on the divider's first edge after the clear, and
that edge comes 5.5 ps (tt), 2.8 ps (slow) and 4.6 ps (fast) later after its
DCO edge than the edges that follow. The transistor error then fell by up to
a step in the first update, which the model, started at the same phase,
cannot do, so agreement_pct read 41.83, 15.52 and 44.19% on the CI run of
207d518. The first conversion now falls on the third divider edge, whose delay
is within 0.3 ps of its final value, and the same runs read 6.03% at tt and
9.75% at fast (loop bench outside CI on c408dbc). The free step had also made
the fast corner's settled_lsb read 0.5 where the loop's own rate gives 1.5.

**The loop's spur figure jumped by 37 dB between two starts.** The update
period is exactly one period of 78.125 MHz, so every fine-code step inside the
spur window adds in phase, and the figure follows the net code change across
the window. A run that ends one code up reads about −81 dBc, and one that ends
on its first code −112 to −119 dBc. A single synthetic step of the same size
reads −80.4 dBc. Both meet the row by far. The spur is now the periodic part
P of a per-period fit P + G·Δc, and the same run reads −126.10 dBc.

**One TDC mismatch sample read +1.5 at zero skew.** In the fixed-seed
mismatch run of the TDC, seed 2 places the middle arbiter's threshold about
1.5 steps from zero skew at every corner, so that sample misses the
zero-code row while its step and range hold. The arbiters now have four
times the gate area, and the swap that would cancel the rest is held off
(see the swap's note below).

**The settle run's TDC read against its own skew.** At fast the settle run
read 2.5 steps at update 8 and 4.5 at update 9 while the skew from its
waveforms fell smoothly from 5.74 to 2.46 steps, and ngspice later stopped on
a 2.5e-22 s time step during a conversion. At the default reltol the time step
through a conversion was 22 ps median and 44 ps at most against a TDC step of
about 5 ps, so each arbiter's decision followed where the time points fell,
and the trapezoidal rule rang by 1.4 mV on ref. The settle bench's TDC step run
and settling run now hold reltol at 1e-4, as the tdc bench does, and at fast
the readings follow the skew (0.5 steps after 36 updates). Every TDC step run
of the loop and model benches now holds it too.

Loop proof repairs
------------------

**The larger arbiters widened the TDC step.** Arbiters of four times the gate
area load every line tap, and behind the slow cell's slower middle node the
local step grew by about a fifth (9.15 ps at tt, 13.52 ps at slow), which put
slow near its 15 ps limit. A gate load on the fast cell's middle node and a
dither stage of 3.5 times the slow cell's first inverter brought the step
within 5% of the first cut's and the dither step back to a quarter of it.

**A bench vector named swap was shadowed by the node.** In the tdc deck a
control vector named ``swap`` resolved to the plot's ``v(swap)`` after each
run, so the end planning saw no usable words and planned the ends at ±180 ps.
The vector is now ``swapped``.

**The loop's first error landed 0.4 to 0.5 step above its plan.** The
reference input's coupling capacitor (about 100 kΩ against 0.49 pF) ripples by
about 0.11 V, and a delayed source holds its first level before its first
rise, so the capacitor drifted about 52 mV and the reference edges came about
2 ps early. The loop run now starts the capacitor lower by the change that the
preset run showed over the same stretch, and the first error lands within
0.09 step of its plan in both signs.

**The step deck's top bins stuck.** At the default reltol the step deck's time
step reached 200 ps, and 37, 48 and 58 ps of skew all read 19 ones. reltol
1e-4 alone removes it, so the cause was the solver and not the TDC. The sweep
also sat 15 ps high, because the stop driver adds that much, and covered only
−24 to +56 ps; it is now centred on zero at the TDC.

**settled_lsb read 2.5 with the first dither at 2.** Placing the first word
mid-bin with its dither put the phase at 2.0 steps, and update 5 then read a
word of 2.5 at a fitted 1.86 steps. The first conversion is now taken with
dither 0 and the swap low, so the phase is planned exactly.

**A short run saw only two dither codes.** Started from reset, the PRBS gives
only dither 0 and 2 for about 15 updates. The co-simulation preset now loads
the state that the PRBS reaches 1000 clocks after reset.

**The model's centre was 0.3 to 0.6 LSB low.** The whole deck's frequency is
measured at the fine runs' code and the loop holds another, and single fine
steps on transistors are far from binary (310, 177 and 233 kHz from 275 to 278
at tt against 241 kHz). The model's fine bits now take the DCO gain fitted
from the run. The whole deck's frequency still moves by 34 ppm between the two
periods of its window (``signoff/pending``).

**The agreement missed the reference edges' wander.** The transistor run's
reference edges arrive 0.85 to 1.66 ps late over a run as the input coupling
settles, which entered only the transistor phase. The model's reference edges
now move with the run's measured edges.

**Lock never rose with a TDC offset and the swap on.** With ±1.5 steps of
offset the loop settled on zero mean skew, but single decoded words
alternated about ±1.5 steps and reached 1.75 to 2.0 on about 40% of updates,
so 64 updates in a row within 1.5 steps never came. While the swap runs, lock
now judges the mean of the last two errors, and each of the two must also lie
within twice the threshold, because a swap that never reaches the TDC gives
words of alternate sign whose mean is zero at any phase.

**The swap cut the small-signal bandwidth at slow.** With the swap on, the
TDC offset that it turns (−4.75 ps at slow) moves the two states'
quantization grids apart against the quarter-step dither, and the model's
1 ps bandwidth at slow fell from 0.998 to 0.191 MHz. The swap is built,
decoded and tested but held off from reset, and the loop reads the unswapped
zero (``signoff/pending``).

**The fast model run refused its own tail pushing run.** The tail moved by
331.5 µA where 300 µA was planned, because the mirror's small-signal gain at
fast is about 16.6 rather than 15. The check now allows 20% and the pushing
uses the move that the run read.

