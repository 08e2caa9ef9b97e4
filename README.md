# crux-txclock

crux-txclock is an all-digital PLL IP on IHP SG13G2 that makes the 5.000 GHz
half-rate clock of a 10 Gb/s serial-link transmitter from a 156.25 MHz
reference (N = 32). A Class-F3 HBT DCO, whose transformer tank puts a second
impedance peak at three times the carrier, is locked by a vernier TDC and a
digital PI filter with a first-order sigma-delta on its fine code, updating at
78.125 MHz. The logic sequences the start-up, searches the coarse band,
dithers the TDC's start edge in quarter steps from a PRBS, can swap the TDC's
inputs on every update to cancel its offset (held off from reset), detects
lock and loss of lock, and calibrates the duty cycle. A CML output buffer with a
current-steering trim DAC is to deliver the clock at 50% duty; its duty bench
is not built yet, so no duty figure is measured.

```
 ref_in ─▶ refbuf ─ref─┬───────────────▶ tdc (vernier) ──q[24:0]──▶ ┌─────────────┐
 156.25M   (÷2: clk78) ├─clk78─┬──────────────── dither[1:0] ◀──────│ logic       │
                       └──────▶ retime ◀─state[7:0]─┐                │ 78.125 MHz  │
                               │ rstate[7:0]────────┼───────────────▶│ PI, ΣΔ      │
 bias (constant-gm) ──▶ tails, vb, vin_buf         │                └─┬──────┬────┘
 xfmr (coils) ◀──▶ dco_core ──5 GHz──▶ div2 ─▶ cml2cmos ─▶ div16 ─────┘ coarse│fine
                      │                                  (stop)            dcc_code
                      └──5 GHz──▶ outbuf ◀── dcc_dac ◀───────────────────────┘
                                    └─▶ clk_out_p/n ─▶ duty_det ─▶ dcc_cmp ─▶ logic
```

Each analog block is a hand-written SPICE subcircuit in `circuits/`, with the
top level in `circuits/txclock.sp`. The logic is synthesisable SystemVerilog in
`rtl/`. The benches are plain ngspice decks in `benches/`, and the loop bench's
script in `scripts/loop_bench.py` runs its own decks from `benches/` (the
oscillator, TDC step and whole-loop decks). Ports and signal conventions are in
`doc/blocks.rst`, the design review in `doc/design_review.rst` and the failures
met on the way in `doc/design_notes.rst`.

## Results

Every figure below names the run that made it. The transistor figures come
from the schematic netlists (no layout is extracted yet). The settle bench's
figures come from a phase-domain DCO and dividers with the schematic's refbuf
and TDC, and the logic bench's and model bench's figures come from the model,
with its block parameters measured on the schematic. A run named "bench, commit"
is `signoff sim signoff/txclock.toml BENCH --corner CORNER` on that commit, one
ngspice thread a run, on this 8-core machine with other runs sharing the cores.

### DCO

dco bench on the circuits of 1875b8e (schematic netlists, outside CI), each
corner at its own temperature (tt 27 °C, slow 125 °C, fast −40 °C), and the
dco_passives bench at the crossings of passives against transistors.

| Figure | Limit | tt | slow | fast | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|---|
| Lowest frequency, all codes (GHz) | ≤ 4.90 | 4.5571 | 4.3281 | 4.8189 | 4.8333 | 4.3153 |
| Highest frequency, all codes (GHz) | ≥ 5.10 | 5.4618 | 5.1870 | 5.7696 | 5.7581 | 5.1944 |
| Least overlap of adjacent bands (%) | ≥ 25 | 78.7 | 73.8 | 82.8 | 80.5 | 76.9 |
| Collector ζ = V3/V1 near 5 GHz | ≥ 0.15 | 0.254 | 0.164 | 0.343 | 0.228 | 0.259 |
| Phase ψ of V3 against 3·V1 (°) | 160 to 200 | 176.0 | 175.6 | 168.7 | 171.3 | 181.4 |
| Phase ψ_I of the pair's current (°) | | 189.2 | 185.5 | 191.8 | 187.1 | 190.6 |
| Second resonance over the carrier | 2.85 to 3.15 | **3.420** | **3.443** | **3.309** | **3.394** | **3.495** |
| Start-up from rest (ns) | ≤ 500 | 15.53 | 25.65 | 8.88 | 17.27 | 11.31 |
| Largest forward V_BC, DCO, div2, outbuf (V) | ≤ 0.4 | 0.343 | 0.378 | 0.272 | 0.286 | 0.350 |
| Largest V_CE of the pair (V) | ≤ 1.6 | 1.420 | 1.261 | 1.570 | 1.384 | 1.467 |
| Tail current over its mirror ratio, worst run | 0.95 to 1.05 | 1.002 | 0.996 | 1.003 | 0.996 | 1.003 |
| Least outbuf tail margin above saturation (V) | ≥ 0 | 0.091 | 0.094 | 0.069 | 0.079 | 0.076 |

ψ is 180° when the third harmonic squares the collector wave, and ψ, ψ_I and
ζ come from a run at 1 ps steps at the code nearest 5 GHz. The resonance ratio
misses its row (bold, listed in `signoff/pending`). The base lags the
collector by about 13°, so with the second resonance at 3.0 f0 the collector
trim held the ratio at 2.96 to 3.01 at every corner and crossing but ψ read
129 to 137° (dco bench on 3e3ce75). The fixed collector capacitance is set for
ψ instead, and a smaller one moves ψ nearer 180° but drops ζ at slow under
0.15 (0.130 with 6 fF, dco bench on cd6ee92 at slow).

The collector trim is decoded from coarse[4:3] (trim = 3 − coarse[4:3]), and
coarse bits 3 and 4 sit below binary by the trim's step, so the extra step at
codes 8, 16 and 24 reads +1.06, +1.41 and +1.37 MHz at tt against a band step
of 25.1 MHz (model bench on 1875b8e). The tail is a 7.5:1 mirror with
wide-swing cascodes on the tail and on its reference diode, and vb sits at
1.33·Vbe plus 142 mV, which lifts the pair's emitters so that V_CE stays
under the HBT model card's 1.6 V.

### TDC

tdc bench on the circuits of commit 870148f, one corner a run, schematic
netlists (the CI run of 8b9502a printed the same figures). The figures are
for the bench's own reference, a 1.2 V peak-to-peak square with 100 ps edges
through 50 Ω. A slower reference edge, such as a sine, moves the code at zero
skew and both ends of the range. The bench converts 12 times on its first
pass (the four dither codes at −40 ps and at +40 ps, zero skew with the swap
low and high, and two late divider edges) and then four times at each end of
the range.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Step, end to end (ps) | ≤ 15 | 8.191 | 12.338 | 6.019 |
| Signed range, smaller end (ps) | ≥ 40 | 97.62 | 143.54 | 71.55 |
| Code at zero skew, swap low | ±0.5 | +0.5 | −0.5 | +0.5 |
| Code at zero skew, swap high (decoded) | ±0.5 | −0.5 | −0.5 | −0.5 |
| Widest gap around an end (steps) | ≤ 2 | 1.38 | 1.38 | 1.33 |
| Local step over ±40 ps (ps) | | 7.485 | 11.206 | 5.358 |
| Dither step over a quarter of the local step | 0.9 to 1.1 | 0.980 | 0.937 | 1.003 |

The start-stop swap sits at the TDC's ports, ahead of the arming, the input
latches and the dither stage, so the offset of everything behind it changes
sign with the swap and averages out of the loop, which toggles the swap on
every update. Both sides are armed alike, and the late divider edges (204 to
207 ps after clk78) read 25 ones with the swap low and none with it high at
every corner. The swap changes 57 to 81 ps after the clk78 rise, and no bit of
the held word moved before the next clear. The arbiters have four times the
first cut's gate area. Without a trim load on the fast cell they widened the
step by about a fifth (local step 9.15 ps at tt), and the trim brings the
step back within 5% of the first cut's. A fast head cell on each input gives
the first slow and fast cells the edge of a line cell, so the thresholds next
to the middle arbiter lie one step apart like the rest of the line (the
model bench's threshold sweep, under Loop model and noise budget).

The tdc_mismatch bench runs the same circuit with fixed-seed mismatch. Each
sample converts ten times near zero: the four dither codes at each side of
zero and zero skew in both swap states. Its zero code is the mean of the two
decoded states, which is what the loop sees, and its dither ratio is taken
against the local step, as the tdc bench takes it. With mismatch switched off
it read 7.467 ps and 1.013 at tt against 7.459 ps and 1.009 from the tdc bench
on the same circuit. CI runs seeds 1 to 3 at tt. tdc_mismatch bench outside CI
on the circuits of 870148f (mean zero code with swap low / high, local step in
ps, dither ratio):

| Seed | tt | slow | fast |
|---|---|---|---|
| 1 | −0.5 (−0.5/−0.5), 7.123, 1.036 | −0.5 (−0.5/−0.5), 8.980, **1.127** | −0.5 (−0.5/−0.5), 5.154, 1.062 |
| 2 | −0.5 (+0.5/−1.5), 7.272, 1.029 | −0.5 (+0.5/−1.5), 10.107, 1.065 | −0.5 (+0.5/−1.5), 5.350, 0.981 |
| 3 | +0.5 (+1.5/−0.5), 7.302, 0.981 | +0.5 (+1.5/−0.5), 10.467, 0.955 | 0.0 (+1.5/−1.5), 5.165, 1.025 |
| 4 | 0.0 (+1.5/−1.5), 7.491, 1.008 | 0.0 (+1.5/−1.5), 9.906, 1.066 | 0.0 (+1.5/−1.5), 5.861, 0.934 |
| 5 | **−1.0** (−0.5/−1.5), 8.747, **0.818** | **−1.0** (−0.5/−1.5), 13.491, **0.761** | −0.5 (+0.5/−1.5), 6.443, **0.817** |

The limits are those of the rows without mismatch. The step holds in every
sample. The zero misses in 2 of 15 samples (3 of 15 on the first cut) and the
dither ratio in 4 of 15 (6 of 15). The swap cannot cancel what lies ahead of
it: the two ports' edges differ by about 1.9 ps at tt without mismatch, and
mismatch in the pick and join gates moves that part from −3.1 to +0.6 ps,
while the part behind the swap (0.6 to 8 ps) cancels. Seed 5 also crowds its
thresholds near zero. The local step varies from 8.98 to 13.49 ps over the
slow samples, which points at mismatch in the first delay cells; this has not
been examined yet. The misses are listed in `signoff/pending`.

### Divider

div bench on commit 3672a38.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| DCO cycles per divider cycle | 32 | 32 | 32 | 32 |
| Largest forward V_BC in div2 (V) | ≤ 0.4 | 0.313 | 0.357 | 0.242 |
| Lowest div2 tail voltage (V) | ≥ 0.15 | 0.249 | 0.308 | 0.178 |
| Illegal retimed states | 0 | 0 | 0 | 0 |
| Retime margin to a state change (ps) | ≥ 100 | 170.1 | 124.1 | 127.2 |

### Crossings

Each block's bench was run once at the crossings of the specification's
ranges (`benches/crossings.toml`): slow and cold (ss, 1.14 V, vcc 1.425 V,
−40 °C), fast and hot at low supply (ff, 1.14 V, vcc 1.425 V, 125 °C), and
passives against transistors (ss HBT and MOS with bcs passives at 125 °C, ff
with wcs passives at −40 °C). The first two are also rows of the sign-off run.

| Figure | Limit | slow, cold | fast, hot, low | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| DCO lowest / highest frequency (GHz) | ≤ 4.90 / ≥ 5.10 | 4.3349 / 5.2178 | 4.8653 / 5.8202 | 4.8556 / 5.7973 | 4.3400 / 5.2389 |
| DCO least band overlap (%) | ≥ 25 | 75.5 | 81.4 | 79.4 | 78.0 |
| DCO ζ | ≥ 0.15 | 0.210 | 0.258 | 0.190 | 0.269 |
| Largest forward V_BC, DCO, div2, outbuf (V) | ≤ 0.4 | 0.285 | 0.369 | 0.315 | 0.342 |
| DCO tail over its mirror ratio, worst run | 0.95 to 1.05 | **0.938** | 1.049 | 0.955 | 1.011 |
| Least outbuf tail margin (V) | ≥ 0 | 0.036 | **−0.091** | **−0.074** | 0.040 |
| DCO cycles per divider cycle | 32 | 32 | 32 | 32 | 32 |
| Largest forward V_BC in div2 (V) | ≤ 0.4 | 0.257 | 0.307 | 0.275 | 0.310 |
| Retime margin (ps) | ≥ 100 | 127.6 | 158.1 | 122.1 | 126.1 |
| TDC step / range (ps) | ≤ 15 / ≥ 40 | 11.839 / 141.99 | 7.784 / 93.02 | not run | not run |
| TDC dither step over Δ/4 | 0.9 to 1.1 | 1.032 | 1.051 | not run | not run |

dco bench on commit 22873ee (the first-cut tank and tail; the current DCO's
passives crossings are in the DCO table above, and at slow and cold and fast,
hot and low at supply the dco_cross bench on the tail branch, 0975d46, read
V_BC 0.341 and 0.313 V and a tail ratio of 0.995 and 1.016), div bench on
3672a38, the two-pass tdc bench on
644addd. The TDC rows are those of the first-cut TDC, and the current TDC has
not been run at the crossings. The misses in bold are listed in
`signoff/pending`.

The two crossing rows of the sign-off run read the dco_cross bench, which runs
only the band ends that set the extreme frequencies and the worst headroom
figures of the whole sweep at the four crossings (bands 0, 1 and 24 at fine 0,
bands 7, 15, 23 and 31 at fine 511) and the start from rest, on the dco bench's
own circuit and post script. It costs 2.4 to 2.9 CPU minutes a run against 10
to 13 for the whole bench. dco_cross bench on commit 3d4b000 (the circuits of
the table above, schematic netlists), which read every figure of the whole bench:

| Figure | tt | slow, cold | fast, hot, low | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| Lowest / highest frequency (GHz) | 4.5812 / 5.5040 | 4.3349 / 5.2178 | 4.8653 / 5.8202 | 4.8556 / 5.7973 | 4.3400 / 5.2389 |
| Start-up from rest (ns) | 11.38 | 17.42 | 8.99 | 9.55 | 13.83 |
| Tail over its mirror ratio, worst run | 0.981 | **0.938** | 1.049 | 0.955 | 1.011 |
| Largest forward V_BC (V) | 0.329 | 0.285 | 0.369 | 0.315 | 0.342 |
| Least outbuf tail margin (V) | 0.043 | 0.036 | **−0.091** | **−0.074** | 0.040 |
| CPU minutes | 2.91 | 2.80 | 2.64 | 2.43 | 2.69 |

Its code list is taken from the circuits of that commit. A circuit change that
moves the worst code needs the whole sweep at the four crossings again.

### Closed loop

The closed loop runs with every block as transistors and the logic in d_cosim
through Icarus, with the TDC dither and the start-stop swap running as the
logic runs them in lock. CI follows the specification's two-run form: the
transistor run is 16 reference cycles (8 updates) started in lock at a first
TDC error of 1.5 steps, and the pull-in from a larger error is the settle
bench's. Before the run the loop bench measures its own block gains on the
corner (four to six 7 ns oscillator runs, and one TDC step run in each swap
state) and takes the integrator preset from one run of the whole deck with the
loop open, whose frequency it reads over two whole reference periods. The
deck holds the divider clear until 2 ns, when the DCO swing is at least half
its final value, and the first conversion falls on the divider's third edge
after the clear, near 20.7 ns. The first conversion is
taken with dither 0 and the swap low, and the dither and swap run from the
second. The logic's PRBS is loaded with the state that it reaches 1000 clocks
after reset, so a short run sees every dither code.

Loop bench in the CI run of commit ed98fa2, every block as its schematic netlist (the agreement row compares the model with it):

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| DCO rising edges in each reference cycle, farthest from 32 | 32 | 32 | 32 | 32 |
| First error from the edges (steps), planned 1.5 | ±0.25 of plan | 1.455 | 1.471 | 1.454 |
| First correction, y less its preset, signed (LSB) | ≥ 1 | 1.1308 | 1.1309 | 1.1309 |
| Largest \|error\| after the first correction acts (steps) | ≤ 2 at tt | 1.75 | 1.75 | 1.75 |
| Fine-code ripple over the 8 updates (LSB) |  | 1 | 2 | 1 |
| Spur at 78.125 MHz, periodic part (dBc) | ≤ −42 | −78.98 | −121.39 | −130.71 |
| Spur at 156.25 MHz, periodic part (dBc) | ≤ −42 | −85.07 | −142.50 | −141.80 |
| Power, both supplies and the logic (mW) | ≤ 90 at tt | 27.36 | 27.50 | 29.56 |
| Model against transistors, share of the run's own movement (%) | ≤ 20 | **28.25** | **34.83** | 9.97 |
| DCO gain fitted from the run over the fine runs' step |  | 0.729 | 0.936 | 0.948 |
| Fine LSB of the fine runs (kHz) |  | 239.9 | 228.3 | 250.9 |
| TDC step, step run at reltol 1e-4 (ps) |  | 7.26 | 11.43 | 5.36 |

The agreement misses in bold are listed in `signoff/pending`. The CI run of
8b9502a, with the first-cut DCO and the model at the gain fitted from the
run, read 9.55, 9.50 and 7.00%.

With the swap running, a single word carries the TDC's own offset with
alternate signs, so the settled figure is the largest mean of a swap pair of
updates after the first correction has acted, as the lock detector judges it,
and the correction is the mean of the filter output y at the second and third
updates less its preset, signed by the first two errors' sum. The largest
single word is printed beside it (settled_single_lsb). Every decoded error is
checked against the logic's own traced error, with the dither and swap read
from the TDC's pins at the conversion. The bench stops with an error when the
first reading differs from its plan or when the first error taken from the
analog edges lies more than 0.25 step from it.

The loop bench at tt on commit e75fd05, run outside CI before the pair-mean
figures were added and analysed again on commit 7aaed9d
(`python3 scripts/loop_bench.py --analyse FOLDER` on a copy of the run
folder), read a first error of 1.439 steps from the edges against the planned
1.5. The phase from the edges fell from 1.44 to 0.93 steps over the 8
updates. The TDC step run read 7.26 ps at zero skew −3.8 ps with the swap low
and −0.8 ps with it high, so the offset that the swap cancels was −1.5 ps
(0.21 step) and the delay ahead of it −2.3 ps. The words read 1.5, −1.5, 1.5,
−1.5, 0.5, −1.5, 0.5 and −0.5 with dither 0, 0, 1, 0, 3, 0, 3 and 0, which
decode to 1.50, 1.50, 1.75, 1.50, 1.25, 1.50, 1.25 and 0.50 steps. The
correction was 1.2276 LSB, settled_lsb 1.625 (1.75 for single words), the
spurs −126.89 and −135.35 dBc, power 26.85 mW and the agreement 14.89% with a
centre offset of −0.091 LSB. It cost 35.9 CPU minutes: 3.0 in the oscillator
runs, 7.0 in the two TDC step runs, 3.8 in the preset run and 22.1 in the
closed loop.

The first error used to land 0.4 to 0.5 step above its plan. The reference
input's coupling capacitor (about 100 kΩ against 0.49 pF) ripples by about
0.11 V, and a delayed source holds its first level before its first rise, so
the capacitor drifted about 52 mV and the reference edges came about 2 ps
early. The loop run now starts the capacitor lower by the change that the
preset run showed over the same stretch, and its reference edges sit within
0.03 ps of the preset run's edges moved by the delay.

At ngspice's default reltol the step deck's time step reached 200 ps, and 37,
48 and 58 ps of skew all read 19 ones at tt. At reltol 1e-4, which every TDC
run now holds, the counts rise one a bin to the end of the sweep. The
closed-loop deck needs no change, because the 5 GHz tank holds its time step
to 4 ps: a step deck limited to 4 ps at the default reltol read the same
counts as one at 1e-4 (loop bench step deck runs on the circuits of 609eeab,
outside CI). The step runs read 3 to 4% below the tdc bench's local step,
because the bins nearest zero are narrower than the mean over ±40 ps.

#### Agreement with the model

The agreement row runs the Verilator model from the transistor run's own
start (band, held fine code, integrator preset, TDC step and both zeros, the
logic's gains) with the run's own dither, swap and PRBS state at every update,
checked equal at every update, and without model noise
(`scripts/agreement.py`). The model's reference edges move as the transistor
run's did, because the reference input's coupling settles by 0.85 to 1.66 ps
over a run. The figure is the RMS difference of the phase errors taken from
the analog reference and divider edges, transistor run against model, over
the RMS of the transistor run's own phase movement (its phase less its first
value) over the same updates, so a model whose DCO barely moves fails it. The
model's thresholds here are the step run's zero plus (k − 12) steps, not a
threshold sweep, which the loop bench does not run.

The model's fine bits take the fine runs' local step at the held code, because
the fine bank repeats one varactor unit and its bits are binary on transistors
too. A gain fitted from the few codes that the loop visits is printed beside it
(dco_gain_fit_hz, dco_gain_lsb_ratio). It follows the divider chain's delay,
which keeps falling by about 1 ps an update for tens of nanoseconds after the
divider's clear, and read −60 kHz a code at tt (loop bench on 4076de4). The
plan starts the model from the whole deck's frequency at the preset code,
measured in the preset run, but that frequency moves by 34 ppm between the two
reference periods of its window, against the 5 ppm that the model needs,
because the deck settles for about 40 ns. At slow it read 1.28 LSB off the
run's own frequency, and the agreement read 173.79% (loop bench in a CI run
of 284e3d0). The model therefore starts from the run's own frequency at the
held code, from the divider edges before the first correction acts, and the
bench prints the deck's frequency against it (listed in `signoff/pending`).
The bench also prints the centre offset, the model's frequency less the
transistor run's over those updates, in model LSB, which reads the model's own
error of centre.

The planted model faults (`tests/faults/model_*.patch`, each a deliberate test
bug applied to a copy of the model, run by `make agreement_faults
RUN=FOLDER` and judged against the unpatched model), run with commit 3772db5
on a copy of the loop bench's tt run folder from commit 4076de4 (dither on,
swap off, the model at the fine runs' step):

| Model | agreement_pct | Reading |
|---|---|---|
| Unpatched | 92.57 | fails the row |
| Fine gain halved | 65.51 | reads lower than the unpatched model |
| Fine gain doubled | 146.94 | fails the row |
| Proportional sign swapped | 15.69 | missed |
| 1 LSB centre offset | 169.67, centre_offset_lsb +1.000 | reported as the offset |

In the CI runs of 44788a3 and ed98fa2 the row read 28.25, 34.83 and 9.97% at
tt, slow and fast (listed in `signoff/pending`).

The unpatched model does not agree with this run, because the divider's delay
settling moves the transistor run's phase by about as much as the loop does, so
these cases cannot show the row's power on this run. With the gain fitted from
the run, on a copy of the tt run folder from a CI run of 284e3d0 (commit
8b9502a), the same cases read 9.55, 35.80, 90.74 and 186.89%, and +1.000 LSB.

A loop run started at −1.5 steps at tt (loop bench on 49fc3b0, outside CI,
swap off) read a fitted first error of −1.417 steps, settled_lsb 1.5 and a
correction of 0.756 LSB, because the dither shrinks the second error to −1.0
(listed in `signoff/pending`). Its agreement read 58.68% with the model at the
whole deck's frequency, 0.577 LSB off the run's own, and 15.21% with the model
at the run's own frequency (`--analyse` on a copy of the run folder, commit
8b9502a). No planted model fault is a sign-off fault,
because only the loop bench, about 35 CPU minutes a corner, computes the row.

#### Spurs

The spurs come from the fine bank's control voltages over the 8 in-lock
updates, weighted by the per-bit gains. The update period is exactly one
period of 78.125 MHz, so every code step in the window adds the same term.
Each period's complex coefficient C_k at 78.125 MHz (and at 156.25 MHz) is
fitted as P + G·Δc_k over the periods, Δc_k the period's code step read from
the code bits at the period boundaries, and the spur is taken from the
periodic part P, because the mean code step in lock is zero. A net step of one
LSB alone reads the floor, a 1 LSB, 100 ps glitch at every update reads its
computed sideband (−92.04 and −98.07 dBc), and twice the glitch reads 6.02 dB
more (`tests/test_measure.py`). On the loop run of c408dbc, which ended one
code up, the old whole-window figure read −81.61 and −90.32 dBc and the fit
reads −126.10 and −138.37 dBc. The logic's power term is 1.64 mW, from the
synthesised netlist at a flat 10% activity (`scripts/logic_power.sh`).

#### Settling

The settle bench (`scripts/settle_bench.py`, `benches/settle.sp`) shows the
pull-in. Its DCO and dividers are a phase-domain model fitted at the corner
(band frequency and per-bit fine gains from the bench's own oscillator runs,
XSPICE oscillators at f/32 for the divider edge and the Johnson state, no
5 GHz node), while refbuf and the TDC are transistors and the logic runs in
d_cosim with the dither and swap. It starts at 6 steps from the fitted preset
and stops 18 updates after the settling that a phase-domain model of the loop
predicts, at most 60 updates. Its first reading is checked against the step
run's measured transfer. Its agreement row uses the loop bench's definition,
and because its DCO is the fitted model itself, the figure checks refbuf, the
TDC and the logic. The settle bench at tt on commit e75fd05 (outside CI) read
a first error of 5.5, settled from update 26 (the model's 25), 0.5 steps over
the last 8 updates, 42 updates and an agreement of 1.77%.

Settle bench in the CI run of commit 8b9502a, refbuf and the TDC as schematic netlists and the DCO and dividers as the fitted phase-domain model:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| First TDC error (steps), planned 6 |  | 5.5 | 5.5 | 5.5 |
| Update from which \|error\| stays within one step |  | 26 | 39 | 20 |
| The model's settling update |  | 25 | 39 | 18 |
| Largest \|error\| over the last 8 updates (steps) | ≤ 2 | 0.5 | 0.5 | 0.5 |
| Model against the settling run, share of its own movement (%) | ≤ 20 | 2.48 | 2.06 | 2.02 |
| Updates run | ≤ 60 | 42 | 56 | 35 |
| TDC step (ps) |  | 7.26 | 11.43 | 5.36 |

`make settle_offset` runs the same pull-in with the integrator preset 4 LSB
above its fitted code, outside CI (up to 480 updates). A run at tt on the
working tree that became commit 18d1a09, before the dither and the swap, ran
479 updates to 6.13 µs in 145.8 CPU minutes. The integrator came within ±1 LSB
of its fitted code from update 279 (the phase-domain model's 280), and the
error stayed within one step from update 441 (the model's 432). It has not
been run with the dither and the swap.

`make loop` runs the specification's 40 reference cycles from a first error
of 2.5 steps, outside CI. At tt on commit 49ef87f (the earlier logic and loop
start, no dither) it took 99.9 CPU minutes, the count was 32 in all 40
reference cycles, the first correction +1.8848 LSB, and settled_lsb 2.5. It
has not been run with the dither and the swap.

![DCO bands at tt](doc/dco_tuning.png)

![Lock transient at tt](doc/lock_transient.png)

Both plots are made by `scripts/plots.py`: the tuning curves from the dco
bench's run folder at tt of the CI run below (one line a coarse band, from fine
code 0 to 511, each end read over the last nanosecond of its 2.5 ns run),
and the lock transient from `loop_summary.json` of the 40-cycle `make loop` run
above.

Rows that are not met, and parts not built yet, are listed in
`signoff/pending`. The duty-cycle row needs the duty-cycle bench and the flow
rows the OpenROAD flow of the logic, and neither is built yet.

### Logic

The logic bench (`make logic`, `scripts/logic_bench.py`) runs the Icarus
reset test, six Icarus unit benches of the logic blocks, a Yosys synthesis
that must infer no latch, and the loop cases closed around the Verilator
model of the loop (`model/`), each case with its own checks. The model's
parameters at each corner are typed in from the loop, dco, tdc and model
bench runs named in `model/params/`. Logic bench on commit 8848f04: 15 cases,
506 checks, no failure, no unknown output after reset, 3260 cells and no
latch, 0.3 CPU minutes. Every case runs with the dither and the TDC swap on, as the logic
leaves reset.

| Case | What it shows |
|---|---|
| reset | every output is known from the fourth clock after reset, with X and then seeded random inputs (Icarus) |
| lock_tt, lock_slow, lock_fast | the enables 78 updates after the bias, the search 39 updates later, and lock in 10.7, 13.4 and 13.0 µs with no lol or cal_fail |
| starts | 126 starts (band residual over ±(half a band + one count), start phase over ±8 counts, three corners), all locked with no lol before lock; slowest 15.7 µs |
| midway | 5.000 GHz halfway between two bands at slow locks with no cal_fail |
| no_band | a band table wholly above or wholly below 5 GHz ends in cal_fail at band 0 or 31, and lock never rises |
| free_divider | a divider that free-runs for 450 ns after its enable still locks on the same band; one that free-runs past the wait ends in cal_fail |
| wrong_band | a band table that moves by 60 MHz during the re-measure sets cal_fail, and the loop is never released |
| relock | reference phase steps of +150, +1000 and −1000 ps raise lol within 9 updates, and auto-relock locks again within 11.2 µs |
| drift | the band table drifting 35 MHz either way while locked (hot and cold) is tracked by the fine code with no lol |
| register_writes | manual codes, the lock window and the proportional gain written through the register port act as written |
| duty_comparator | comparator offsets of +1.5% and −1.5% trim to the same code; a comparator stuck at 0 or 1 ends in cal_fail with lock held |
| integrator_clamp | a 75 MHz drift either way drives the integrator to an end of the fine range: the code never jumps between the ends, the integrator flag rises within 2 LSB of 496 or 16, lock and band hold until lol, and lock returns within 20 µs on the next band |
| tdc_offset | on the tt thresholds moved to put arbiter 12 at zero skew, a TDC offset of +1.5 and −1.5 steps settles to a mean skew of −0.055 and −0.047 step with the swap on, reads the offset with opposite signs in the two swap states (+1.542 and −1.642, −1.527 and +1.429 steps), and settles to the offset itself (+1.456 and −1.546 steps) with the swap off |

The drift case moves the typical table by the architecture's 35 MHz tracking
margin. Moving it to the slow or fast corner's table would move band 16 by
about 280 MHz, which no locked loop tracks without a new search.

While the swap runs, lock judges the mean of the last two errors, one from
each swap state, against its threshold, because single words carry the TDC's
offset with alternate signs, and each of the two words must also lie within
twice the threshold, so that a swap which never reaches the TDC cannot lock an
open loop (unit bench `logic_lock`). A wrapping integrator, planted on a copy
of the filter by `tests/cases/logic/integrator_wrap.patch`, fails the
integrator_clamp case four times.

The fault `logic_stale_verify` makes the band search's re-measure test the
error kept from the search, and the logic bench then fails its wrong_band
case.

### Loop model and noise budget

The model bench (`make model`, `scripts/model_bench.py`) measures the loop's
block parameters at the corner on transistors: the band table from 2.5 ns
oscillator runs at five to six coarse codes (a quadratic fit in 1/f² over the
32 codes), the fine gains from fine codes 0 and 511 in the band nearest 5 GHz,
the TDC step and zero from the loop bench's TDC step run, and the thresholds
of arbiters 8 to 16 from a threshold sweep, all at reltol 1e-4. The sweep
bisects each of those thresholds round by round, with the swap low and dither
0, until the skews read at the TDC ports (stop less start at half supply) on
either side of it lie within 0.25 ps. The other arbiters run on from arbiters
8 and 16 by the step run's step, inside the step run's brackets. Below one
step of input the dither spreads the phase error only over the arbiters next
to the middle, so the loop's small-signal gain follows their steps and not the
mean step. The bench writes the parameters into the corner's parameter file
and runs the Verilator model (`model/`) around the synthesisable logic, as the
logic leaves reset (dither on, swap off). Bandwidth and peaking come from
sinusoidal reference phase modulation at 1 ps and at 4 TDC steps with seeded
in-lock noise, and both amplitudes are held to the rows. The 1 ps figures are
the mean of three seed sets, each printed, because one set moved them by 0.04
MHz and 0.4 dB. The lock time is the slowest of 30 starts from reset release
(band residual over ±(half a band + one count), start phase over ±8 counts),
with the sequencer's waits and the band search.

The project row `bandwidth_1ps_fast` holds the 1 ps bandwidth at fast, where
the DCO gain over the TDC step is largest and the figure lies nearest the
upper limit. On the TDC before its head cells, the steps either side of
arbiter 12 read 4.25 and 4.43 ps at fast against a local step of 5.36 ps, and
the model read 2.37 MHz with those thresholds and 1.37 MHz with uniform ones
(threshold sweep on the circuits of abbc5ae and the model at that corner's
parameters, outside CI). The head cells bring those steps to 5.38 and 5.85 ps
and the bandwidth to 1.399 MHz (model bench at fast on 9c2b7e7, outside CI).
With every swept threshold moved to the end of its bracket that narrows the
steps beside arbiter 12 the most, the same parameters read 1.447 MHz, and at
the other ends 1.331 MHz.

The noise budget (`scripts/budget.py`) then shapes every source by the
model's loop transfer. Every jitter and phase-noise figure is an estimate,
because ngspice has no periodic noise analysis. Its DCO terms are these:

- The pair's and the tail device's noise from `.noise` at 32 points of the
  cycle, each weighted by Γ(θ)² of the isf bench's measured ISF at that point,
  not by Γrms² times a mean density. The measured ISF stands until the isf row
  is met. It is typed into `model/params/isf_CORNER.json` by
  `scripts/isf_params.py` from an isf bench run (generated files, each naming
  its run). A source gated to the zero crossings of an LC tank reads 9/5 of
  the mean-density figure and one gated to the peaks 1/5
  (`tests/test_budget.py`).
- The tail current's low-frequency noise turned into frequency: `.noise` of
  the tail current (the sum of the collector currents, in which the pair's
  own noise cancels) at the operating point with vb from the bias cell
  itself, times the frequency pushing from two 3.5 ns oscillator runs with
  20 µA added at the mirror's diode (about 300 µA of tail). At tt the bias cell
  gave 21% of the density at 1 MHz and the core's reference pMOS 42%.
- The tank's resistance at the coils' Q.

The figure of merit's power counts the bias cell's whole current from vcc
beside the DCO core's. The reference buffer's term comes from `.noise` at its
switching point with the benches' 0.1 V-peak sine through 50 Ω (about 98 mV/ns
of slew), and the TDC and divider thermal terms from a stated switching-noise
model (node count, capacitance and slew), not a simulation. Flicker
upconversion in the pair is left out.

Model bench in the CI run of commit 8b9502a (figures from the model and the budget, every jitter and noise figure an estimate):

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Bandwidth at 1 ps, mean of three seed sets (MHz) | 0.4 to 2.0 | 1.064 | 0.966 | 1.364 |
| Bandwidth at 4Δ (MHz) | 0.4 to 2.0 | 0.954 | 0.565 | 1.413 |
| Peaking at 1 ps, mean of three seed sets (dB) | ≤ 1.5 | 0.54 | 0.49 | 0.48 |
| Peaking at 4Δ (dB) | ≤ 1.5 | 0.48 | 0.77 | 0.38 |
| Lock time from reset release, slowest start (µs) | ≤ 20 | 15.027 | 15.117 | 14.835 |
| Integrated jitter, 10 kHz to 78 MHz (ps) | ≤ 1.5 | 0.5461 | 0.7456 | 0.4661 |
| TDC quantization term (ps) |  | 0.4180 | 0.6107 | 0.3608 |
| DCO pair term (ps) |  | 0.0733 | 0.1046 | 0.0443 |
| DCO tail device term (ps) |  | 0.0358 | 0.0358 | 0.0298 |
| DCO tail flicker through the pushing (ps) |  | 0.1639 | 0.1919 | 0.0664 |
| DCO tank term (ps) |  | 0.0423 | 0.0599 | 0.0258 |
| Sigma-delta term (ps) |  | 0.1480 | 0.1381 | 0.1575 |
| DCO phase noise at 1 MHz (dBc/Hz) |  | −111.44 | −108.75 | −116.32 |
| DCO figure of merit at 1 MHz (dB, stretch) | ≤ −172 | −175.72 | −173.93 | −179.06 |
| Loop jitter-power figure of merit (dB, stretch) | ≤ −220 | −229.68 | −226.98 | −231.06 |
| TDC step (ps) |  | 7.264 | 11.435 | 5.355 |

The tail's flicker through the pushing is the DCO's largest term at every
corner: at tt it alone reads −113.4 dBc/Hz at 1 MHz against −117.8 for the
pair, and it moved the DCO's figure of merit from −185.0 to −175.7 dB and the
jitter from 0.517 to 0.540 ps (model bench at tt on the budget's working tree
of 5744bec, outside CI, swap off). The pushing read 5.2, 8.3 and 2.1 MHz/mA at
tt, slow and fast, read over 2.0 to 3.5 ns after the start kick, so at fast,
where the step is only 0.69 MHz, it is the least certain.

![Phase noise by source at tt](doc/phase_noise.png)

`doc/phase_noise.png` is drawn by `scripts/budget.py` (`make budget`) from the
model bench's run at tt on the budget's working tree (commit 92a1524).

The fault `fine_bank_doubled` builds both varactors of every fine bit at twice
their weight. The model bench on a patched copy of commit 3fb5b72, run outside
CI, then read a bandwidth of 4.663 and 4.315 MHz at fast and 2.109 and
2.157 MHz at tt (at 1 ps and at 4 steps), and fails bandwidth_max.

With the swap on, the model bench read a 1 ps bandwidth of 0.957 MHz and
peaking of 1.01 dB at tt, but 0.191 MHz at slow (model bench on 7aaed9d,
outside CI, the TDC's zeros split into a delay ahead of the swap and the
core's own offset from step runs in both swap states). The offset that the
swap turns (−4.75 ps, 0.42 step, at slow) moves the two states' quantization
grids apart against the quarter-step dither, so the swap is held off from
reset (`signoff/pending`).

### Impulse sensitivity

The isf bench (`make isf`, `scripts/isf.py`) kicks the DCO at the code
nearest 5 GHz with 1% of the tank's charge swing at 64 instants a cycle. It
runs four runs of 16 kicks, about 4.3 cycles apart, at 200 points a cycle,
with an unkicked reference. The same code recovers Γ = −sin θ from an ideal
LC tank with a correlation of 1.0000 and Γrms of 0.705
(`tests/cases/isf_lc.sp`). isf bench on commit 1875b8e, schematic netlists,
slow and fast outside CI:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Correlation with the closed form at the simulated ζ | ≥ 0.9 at tt | **0.783** | 0.884 | 0.660 |
| Correlation with −sin θ | | 0.972 | 0.977 | 0.962 |
| Γrms measured / closed form | | 0.731 / 0.504 | 0.720 / 0.529 | 0.767 / 0.500 |
| ζ, ψ (°) | | 0.255, 176.3 | 0.162, 175.9 | 0.344, 168.9 |
| Code, charge swing (fC) | | 18/207, 817 | 27/242, 656 | 6/233, 1164 |
| CPU minutes | | 4.05 | 4.24 | 4.18 |

With ψ near 180° the correlation rose from 0.744 to 0.783 at tt (isf bench on
5396b06, ψ 117°), but the ISF stays close to a sine, and the isf row is
listed in `signoff/pending`.

## Set-up

The project needs these tools on the PATH: ngspice 45 with its `ivlng.so`
(for d_cosim), Icarus Verilog, Verilator, Yosys with `read_slang`, OpenSTA (`sta`),
Python 3 with pip, GNU make, the IHP SG13G2 PDK in `$PDK_ROOT`, and `signoff`,
the project's sign-off command. On a fresh clone, two commands do the rest:

```
make loop      # the transistor loop, 40 reference cycles at CORNER=tt (about two hours)
make test      # the measurement and logic tests
```

Each first runs `make setup`, which installs the Debian packages `patch` and
`rsync` and the Python packages of `requirements.txt`, once a clone.

`make bench BLOCK=dco|dco_cross|tdc|div CORNER=tt|slow|fast` runs one block bench, and
`make crossing BLOCK=dco|dco_cross|tdc|div CORNER=slow_cold|fast_hot_low|slow_fast_passives|fast_slow_passives`
runs it at a crossing of the specification's ranges (`benches/crossings.toml`).
`make logic` runs the logic bench, `make model CORNER=...` the model bench with
its noise budget, `make budget CORNER=...` the same and then copies its phase
noise plot into `doc/`, `make isf CORNER=...` the isf bench with its ISF
parameter file, and `make agreement_faults RUN=FOLDER` the planted model faults
against a saved loop bench run folder.
`make signoff` runs `signoff run signoff/txclock.toml` over every corner. CI
(`.ci/run`) runs `make setup`, `make test` and the whole sign-off run. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, each row with its
reason.

## Run times

CPU minutes of one run of each bench, each on one ngspice thread with other
runs sharing the cores. The plan's budget is in its Verification table.

| Bench | Runs a corner | tt | slow | fast | Run |
|---|---|---|---|---|---|
| loop | 4 to 6 oscillator runs, 1 TDC step run, 1 preset run of 18 ns, 16 cycles closed | 14.0 | 14.5 | 15.8 | CI run of ed98fa2 |
| settle | 4 oscillator runs, 1 TDC step run, up to 60 updates at reltol 1e-4 | 6.8 | 9.2 | 6.2 | CI run of ed98fa2 |
| model | 8 oscillator runs, 1 TDC step run, the model, the budget with its pushing and tail noise runs (ngspice part) | 2.60 | 3.63 | 2.47 | CI run of ed98fa2 |
| tdc | 12 conversions near zero, 8 at the ends | 7.06 | 6.75 | 7.14 | tdc, 870148f |
| tdc_mismatch | 10 conversions a sample | 3.0 to 3.8 a sample | 3.0 to 3.8 a sample | 3.0 to 3.8 a sample | tdc_mismatch, 870148f |
| dco_cross | 7 band ends and a start from rest | 2.91 | 2.80 at −40 °C | 2.64 hot and low | dco_cross, 3d4b000 |
| dco_passives | the dco_cross deck with the kit's passive sections swapped | | 1.4 with bcs passives | 1.5 with wcs passives | dco_passives, 1875b8e circuits, wall minutes of one thread |
| dco | 64 band-end runs of 2.5 ns, a 45 ns start-up run, a 1 ps run and an AC run | 3.6 | 3.8 at 125 °C | 4.2 at −40 °C | dco, 1875b8e circuits, wall minutes of one thread |
| div | 36 ns from the DCO collectors | 3.7 | 3.7 | 4.1 | div, 3672a38 |
| isf | 64 kicks in 4 runs, 1 reference, 1 probe, 1 run at twice the charge | 3.73 | 4.24 | 4.18 | CI run of ed98fa2 (slow and fast: isf, 1875b8e, outside CI) |
| logic | Icarus benches, synthesis, 15 model cases | 0.7 | no corners | no corners | logic, 7aaed9d |

The CI run is `.ci/run` on commit ed98fa2 in a fresh clone in a temporary
folder, with an empty HOME and no other work on the machine. It ended SIGNOFF
OPEN (exit 0) after 1358 s of wall time, inside the plan's 75 minutes: pytest
passed 782 tests in 63 s, the spec group took 959 s (67 of 78 items passed,
every other one listed in `signoff/pending`) and the faults group 331 s
(`tdc_copied_half` caught on the tdc bench, `logic_stale_verify` on the logic
bench, `fine_bank_doubled` on the model bench). That clone had no shared lock
beside it, so the lock check read not applicable; the CI run of 44788a3 in a
clone beside the lock passed it, with the same spec and fault results in
1305 s. The benches ran about 2.5 times faster on this machine than in the CI
run of 8b9502a (3286 s), whose loop bench took 35 to 40 CPU minutes a corner
against 14 to 16 now with the same 16 cycles. The CI run of ca21f95 before
them (3642 s) failed: the loop's first error read 12.5 steps where 1.5 were
planned (the divider's missed first cycle, `doc/design_notes.rst`), and the
model bench at slow under the fine-bank fault gave no value. The commits after
ed98fa2 change only this file.
