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
