noise budget reference buffer at its switching point

* corner and cells
* scripts/budget.py writes corner.inc (kit header and cells) and noise_run.inc
* (the sweep of this run).
.include corner.inc
.include noise_run.inc
.csparam f_low={f_low}
.csparam f_high={f_high}
.csparam points={points}

* supplies
vdd vdd 0 {vdd}

* reference source through 50 ohm
* The first inverter biases itself at its switching point, which is where
* the reference's edge crosses it, so the operating point is the crossing.
vref ref_src 0 dc 0 ac 1
rref ref_src ref_in 50
xrefbuf ref_in ref clk78 vdd 0 refbuf

* TDC start, retime clock and divider loads, as in the loop's oscillator deck
xload_ref ref_l ref vdd 0 sg13g2_inv_2
xload_clk clk78_l clk78 vdd 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
print v(xrefbuf.in) v(xrefbuf.amp) v(ref) > noise_ref_op.txt
ac dec $&points $&f_low $&f_high
let gain = mag(v(xrefbuf.amp))
wrdata noise_ref_gain.txt gain
noise v(xrefbuf.amp) vref dec $&points $&f_low $&f_high
setplot noise1
wrdata noise_ref.txt onoise_spectrum inoise_spectrum
.endc
.end
