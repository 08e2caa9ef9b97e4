# crux-txclock

crux-txclock is an all-digital PLL IP on IHP SG13G2 that makes the 5.000 GHz
half-rate clock of a 10 Gb/s serial-link transmitter from a 156.25 MHz
reference (N = 32). A Class-F3 HBT DCO, whose transformer tank puts a second
impedance peak at three times the carrier, is locked by a vernier TDC and a
digital PI filter with a first-order sigma-delta on its fine code, updating at
78.125 MHz. A CML output buffer with a current-steering trim DAC is to deliver
the clock at 50% duty; the duty calibration is not built or measured yet.

```
 ref_in ─▶ refbuf ─ref─┬───────────────▶ tdc (vernier) ──q[24:0]──▶ ┌─────────────┐
 156.25M   (÷2: clk78) ├─clk78─┬───────────────────────────────────▶│ logic       │
                       └──────▶ retime ◀─state[7:0]─┐                │ 78.125 MHz  │
                               │ rstate[7:0]────────┼───────────────▶│ PI, ΣΔ      │
 bias (constant-gm) ──▶ tails, vb, vin             │                └─┬──────┬────┘
 xfmr (coils) ◀──▶ dco_core ──5 GHz──▶ div2 ─▶ cml2cmos ─▶ div16 ─────┘ coarse│fine
                      │                                  (stop)            dcc_code
                      └──5 GHz──▶ outbuf ◀── dcc_dac ◀───────────────────────┘
                                    └─▶ clk_out_p/n ─▶ duty_det ─▶ dcc_cmp ─▶ logic
```

Each analog block is a hand-written SPICE subcircuit in `circuits/`, with the
top level in `circuits/txclock.sp`. The logic is synthesisable SystemVerilog in
`rtl/`. The benches are plain ngspice decks in `benches/` and command benches
in `scripts/`. Ports and signal conventions are in `doc/blocks.rst`, the design
review in `doc/design_review.rst` and the failures met on the way in
`doc/design_notes.rst`.

## Results

Every figure below comes from transistors on the schematic netlists (no layout
is extracted yet) and names the run that made it. "CI run" is `.ci/run` (the
whole `signoff run signoff/txclock.toml`) on commit 400e195, run on this
machine in a clean clone with an empty HOME.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | ≤ 4.90 | 4.5626 | 4.3216 | 4.8367 | dco bench, CI run |
| DCO highest frequency (GHz) | ≥ 5.10 | 5.4765 | 5.1855 | 5.8027 | dco bench, CI run |
| Least band overlap (%) | ≥ 25 | 78.8 | 74.1 | 82.6 | dco bench, CI run |
| Collector ζ = V3/V1 at 5.0 GHz | ≥ 0.15 | 0.217 | 0.206 | 0.198 | dco bench, CI run |
| Fine LSB (kHz) | | 237.9 | 226.2 | 250.2 | dco bench, CI run |
| Start-up from rest (ns) | ≤ 500 | 8.72 | 11.74 | 7.73 | dco bench, CI run |
| Largest forward V_BC, DCO, div2, outbuf (V) | ≤ 0.4 | 0.349 | 0.345 | 0.348 | dco bench, CI run |
| DCO core current (mA) | | 7.09 | 6.04 | 7.21 | dco bench, CI run |
| Lowest DCO tail drain voltage (V) | | 0.175 | 0.202 | 0.147 | dco bench, CI run |
| DCO cycles per divider cycle | 32 | 32 | 32 | 32 | div bench, CI run |
| div2 clock-pair forward V_BC (V) | ≤ 0.4 | 0.306 | 0.232 | 0.308 | div bench, CI run |
| Illegal retimed states | 0 | 0 | 0 | 0 | div bench, CI run |
| TDC step (ps) | ≤ 15 | 7.435 | 11.862 | 4.742 | tdc bench, CI run |
| TDC signed range, smaller end (ps) | ≥ 40 | 88.94 | 142.25 | 55.64 | tdc bench, CI run |
| TDC code at zero skew | ±0.5 | −0.5 | −0.5 | +0.5 | tdc bench, CI run |
| TDC word settling after the conversion (ns) | | 1.18 | 1.72 | 1.00 | tdc bench, CI run |

The closed loop runs with every block as transistors on the schematic netlists
(no extracted layout, no model) and the logic in d_cosim through Icarus. The loop bench in CI runs ten reference cycles (five
updates), started in lock at a first TDC error of +1.5 steps; `make loop`
runs 40 cycles. "CI run" is the run above; "make loop" is `make loop CORNER=tt` on commit 21804e5
(before the placement check, so it started one bin short of its planned
+3.5 steps).

| Figure | Limit | tt | slow | fast | tt, 40 cycles | Run |
|---|---|---|---|---|---|---|
| DCO cycles in each reference cycle | 32 | 32 | 32 | 32 | 32 | CI run; make loop |
| TDC error at the updates (steps) | | +1.5 +1.5 +1.5 +0.5 +0.5 | +2.5 +2.5 +2.5 +1.5 +1.5 | +1.5 +1.5 +1.5 +0.5 +0.5 | +2.5, +1.5 from update 4, +0.5 from update 10 | |
| First fine-code correction (LSB) | ≥ 1 | 1 | 1 | 1 | 1 | read two updates later, against the integrator preset |
| Largest \|error\| over the last updates (steps) | ≤ 2 at tt | 1.5 | 2.5 | 1.5 | 0.5 | last 4 updates (CI), last 8 (make loop) |
| Fine-code ripple (LSB) | | 1 | 2 | 0 | 1 | same updates |
| Spur at 78.125 MHz (dBc) | ≤ −42 | −106.1 | −85.2 | −140.9 | −148.7 | fine-bank control voltages, same updates |
| Spur at 156.25 MHz (dBc) | ≤ −42 | −112.0 | −90.7 | −151.8 | −150.9 | same |
| Power, both supplies and the logic (mW) | ≤ 90 at tt | 26.64 | 26.40 | 28.32 | 26.63 | logic 0.84 mW from OpenSTA at 10% activity |
| Preset band and fine code | | 17, 264 | 27, 247 | 5, 232 | 17, 264 | |
| DCO at the preset code, whole deck (GHz) | | 5.000018 | 4.999994 | 5.000175 | 5.000022 | placement run |
| TDC step near zero, step deck (ps) | | 7.40 | 14.37 | 5.88 | 9.10 | the 40-cycle run fitted a sample beyond the range |

The slow run started at +2.5 steps for a planned +1.5: its placement moves by
the step of the TDC step deck, which at slow is wider than the whole deck's
bins (`doc/design_notes.rst`, listed in `signoff/pending`). The spur figures
come from a few updates in which the code moved once or twice; the fine bank's
control voltages change only at the updates, so a clean code step puts
almost nothing at the update rate itself, and these figures do not stand for
the in-lock spur of a long run with its ΣΔ pattern. The settle run and the
model take that over when they are built.

![DCO bands at tt](doc/dco_tuning.png)

![Lock transient at tt](doc/lock_transient.png)

Both plots are made by `scripts/plots.py`: the tuning curves from the dco
bench's run folder of the CI run of 6cce119 (one line a coarse band, from fine
code 0 to 511), the lock transient from `loop_summary.json` of the 40-cycle
`make loop` run above.

Rows that are not met, and parts not built yet, are listed in
`signoff/pending`. The jitter, bandwidth, peaking and lock-time rows need the
loop model, and the duty-cycle row needs the duty-cycle bench; neither is
built yet.


## Set-up

The project needs the tools of the `chip` machine image: ngspice 45 with
`ivlng.so`, Icarus Verilog, Yosys with `read_slang`, OpenSTA (`sta`), the
IHP SG13G2 PDK in `$PDK_ROOT`, and `signoff`, the project's sign-off command.
On a fresh machine of that image, these two commands do the rest of the
set-up:

```
apt-get update && apt-get install -y patch make rsync
python3 -m pip install -r requirements.txt
```

Run the closed transistor loop at a corner (40 reference cycles, long):

```
make loop CORNER=tt
```

Run the tests:

```
python3 -m pytest -q tests
```

`make bench BLOCK=dco|tdc|div CORNER=tt|slow|fast` runs one block bench, and
`make signoff` runs `signoff run signoff/txclock.toml` over every corner.
CI (`.ci/run`) installs what it uses, runs the tests and the whole sign-off
run. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, each row
with its reason.

## Run times

Measured on this 8-core machine, one ngspice thread a run, with other runs
sharing the cores. The whole transistor deck holds about 1,300 transistors,
744 of them in the TDC, and costs about 0.07 s a time point with the kit's
PSP103 models through OSDI. At 50 points a 5 GHz cycle, 40 reference cycles
take well over an hour a corner, so CI runs ten (the specification's fallback
for a run over 30 minutes) and `make loop` runs the 40.

| Bench | tt | slow | fast | Run |
|---|---|---|---|---|
| dco (64 oscillator runs and a start-up run) | 12.0 min | 13.5 min | 14.7 min | CI run |
| div | 4.2 min | 4.1 min | 4.1 min | CI run |
| tdc (75 conversions) | 23.2 min | 22.2 min | 24.4 min | CI run |
| loop, ten reference cycles | 68.5 min | 61.6 min | 81.6 min | CI run |
| loop_long (`make loop`), 40 reference cycles | about 120 min | not run | not run | make loop, sharing the cores with CI |

The CI run's benches shared the 8 cores, up to twelve ngspice runs at once.
Its spec group took 5616 s and its fault group 1307 s; the whole CI run took
6935 s and ended SIGNOFF OPEN (exit 0).

Alone at typical (`signoff sim` of the loop bench on commit 21804e5), the loop
bench spent 8.5 minutes on the oscillator runs, 44 s on the whole deck's
operating point, 476 s on the open-loop refinement run, 42 s on the TDC step,
494 s on the placement run and 1429 s on the closed loop; the placement check
added since runs one or two more open-loop runs of that length. The CI run
before this one on record (commit 98ee650) failed after 4213 s: its loop
bench stopped on an operating point at typical and its div bench on a time
step at slow, both fixed since (see `doc/design_notes.rst`). Each bench's
`minutes` is set from the CI run's times with margin: dco 30, div 15, tdc 50,
loop 150 and loop_long 240.
