# crux-txclock

crux-txclock is an all-digital PLL IP on IHP SG13G2 that makes the 5.000 GHz
half-rate clock of a 10 Gb/s serial-link transmitter from a 156.25 MHz
reference (N = 32). A Class-F3 HBT DCO, whose transformer tank puts a second
impedance peak at three times the carrier, is locked by a vernier TDC and a
digital PI filter with a first-order sigma-delta on its fine code, updating at
78.125 MHz. A CML output buffer with a current-steering trim DAC delivers the
clock at 50% duty.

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
is extracted yet) and names the run that made it. "CI run" is `signoff run
signoff/txclock.toml` in CI on commit 6cce119, which added the blocks; "sim" is
`signoff sim signoff/txclock.toml BENCH --corner X` on this machine, on the
bench as committed at the time (the dco, div and tdc benches have not changed
their figures since; the dco bench has since added `tail_vds_min_v`).

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | ≤ 4.90 | 4.5626 | 4.3216 | 4.8367 | dco bench, CI run; fast again in sim |
| DCO highest frequency (GHz) | ≥ 5.10 | 5.4765 | 5.1855 | 5.8027 | dco bench, CI run; fast again in sim |
| Least band overlap (%) | ≥ 25 | 78.8 | 74.1 | 82.6 | dco bench, CI run |
| Collector ζ = V3/V1 at 5.0 GHz | ≥ 0.15 | 0.217 | 0.206 | 0.198 | dco bench, CI run |
| Fine LSB (kHz) | | 237.9 | 226.2 | 250.2 | dco bench, CI run |
| Start-up from rest (ns) | ≤ 500 | 8.72 | 11.74 | 7.73 | dco bench, CI run |
| Largest forward V_BC, DCO, div2, outbuf (V) | ≤ 0.4 | 0.349 | 0.345 | 0.348 | dco bench, CI run |
| DCO core current (mA) | | 7.09 | 6.04 | 7.21 | dco bench, CI run |
| Lowest DCO tail drain voltage (V) | | not run | not run | 0.147 | dco bench, sim |
| DCO cycles per divider cycle | 32 | 32 | 32 | 32 | div bench, CI run (tt, fast), sim (slow) |
| div2 clock-pair forward V_BC (V) | ≤ 0.4 | 0.306 | 0.232 | 0.308 | div bench, CI run (tt, fast), sim (slow) |
| Illegal retimed states | 0 | 0 | 0 | 0 | div bench, CI run (tt, fast), sim (slow) |
| TDC step (ps) | ≤ 15 | 8.10 | 11.86 | 4.742 | tdc bench, sim |
| TDC signed range, smaller end (ps) | ≥ 40 | 97.1 | 142.3 | 55.64 | tdc bench, sim |
| TDC code at zero skew | ±0.5 | +0.5 | −0.5 | +0.5 | tdc bench, sim |
| TDC word settling after the conversion (ns) | | 1.26 | 1.72 | 1.00 | tdc bench, sim |

The closed loop on transistors (every block as transistors, the logic in
d_cosim through Icarus), ten reference cycles at typical, started in lock from
a first TDC error of +1.5 steps (loop bench, sim at tt on commit 21804e5, the
one before the TDC-step fit window and the placement check):

| Figure | Limit | tt | Note |
|---|---|---|---|
| DCO cycles in each reference cycle | 32 | 32 (32.000 to 32.002) | all nine cycles |
| TDC error at the five updates (steps) | | +1.5, +1.5, +0.5, +0.5, +0.5 | |
| First fine-code correction (LSB) | ≥ 1 | 1 | code 264 to 265, read two updates later |
| Largest \|error\| over the updates (steps) | ≤ 2 | 1.5 | lock_tt |
| Fine-code ripple (LSB) | | 1 | |
| Spur at 78.125 MHz (dBc) | ≤ −42 | −128.2 | fine-bank control voltages over the last four updates |
| Spur at 156.25 MHz (dBc) | ≤ −42 | −138.1 | as above |
| Power, both supplies and the logic (mW) | ≤ 90 | 26.63 | logic 0.84 mW from OpenSTA at 10% activity |
| DCO at the preset code (GHz) | | 5.000017 | coarse 17, fine 264, whole deck |

The spur figures come from four updates only, in which the code moved once,
so they do not stand for the in-lock spur; the settle run and the model take
that over when they are built. The slow and fast corners of the loop bench
run in CI; they were not run on this machine.

![DCO bands at tt](doc/dco_tuning.png)

![Lock transient at tt](doc/lock_transient.png)

Both plots are made by `scripts/plots.py`: the tuning curves from the dco
bench's run folder of the CI run (one line a coarse band, from fine code 0 to
511), the lock transient from `loop_summary.json` of the loop run above.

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
| dco (64 oscillator runs and a start-up run) | 534 s | 654 s | 771 s | sim |
| div | 160 s | 183 s | 210 s | sim |
| tdc (75 conversions) | about 25 min | 18 min | 17 min | sim |
| loop, ten reference cycles | 49 min | not run | not run | sim (before the placement check, which adds one open-loop run of about 8 min) |

The loop bench at typical spent 8.5 minutes on the oscillator runs, 44 s on
the whole deck's operating point, 476 s on the open-loop refinement run, 42 s
on the TDC step, 494 s on the placement run and 1429 s on the closed loop.
The last CI run on record (commit 98ee650) failed after 4213 s: its spec
group took 3033 s and its fault group 1168 s; its loop bench stopped on an
operating point at typical and its div bench on a time step at slow, both
fixed since (see `doc/design_notes.rst`). Each bench's `minutes` is set from
the times above.
