* tdc bench

* plan
* Three sweep points plan the ends and give the zero code. Four conversions
* 0.8 steps apart straddle each end, which covers a fit that is 1.2 steps out.
.control
let sweep = 3
let codes = 0
let dither_skew = 0
let ends = 4
let spacing = 0.8
.endc

.include $ROOT/benches/tdc_bench.inc
.end
