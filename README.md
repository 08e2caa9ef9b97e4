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

RESULTS_TABLE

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

RUN_TIMES
