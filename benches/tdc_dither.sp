* tdc dither bench

* plan
* Thirteen sweep points give the step near zero skew. Dither codes 0 to 3
* follow at 250 ps, past the high end of any line within the 15 ps step limit.
.control
let sweep = 13
let codes = 4
let dither_skew = 250p
let ends = 0
let spacing = 0
.endc

* signoff expands $ROOT and inlines the file, so both benches run one circuit
* and one pass program
.include $ROOT/benches/tdc_bench.inc
.end
