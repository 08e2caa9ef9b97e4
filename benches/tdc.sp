* tdc bench

* plan
* Three sweep points plan the ends and give the zero code. Four conversions one
* step apart straddle each end, which covers a fit that is 1.5 steps out. The
* slow corner's fit was 0.9 steps out at the high end.
.control
let sweep = 3
let codes = 0
let dither_skew = 0
let ends = 4
let spacing = 1
.endc

* signoff expands $ROOT and inlines the file, so both benches run one circuit
* and one pass program
.include $ROOT/benches/tdc_bench.inc
.end
