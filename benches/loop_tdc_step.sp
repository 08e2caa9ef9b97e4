* txclock TDC step for the loop bench

* corner, cells and this run's settings
* scripts/loop_bench.py writes corner.inc (kit header and cells) and
* tdc_step_run.inc (tstop, the stop PWL and the reference coupling start) into
* the run folder.
.include corner.inc
.param t_ref=6.4n

* supply
vdd vdd 0 {vdd}

* reference, 156.25 MHz with 40 ps edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 0 40p 40p {t_ref/2-40p} {t_ref})
rref ref_src ref_in 50
xrefbuf ref_in ref clk78 vdd 0 refbuf

* stop, a stepped-skew PWL through 50 ohm
.include tdc_step_run.inc
rstop stop_src stop_in 50
xstop1 stop_b stop_in vdd 0 sg13g2_inv_1

* stop driver and wires as div16's output in the top level
* The TDC's arbiters switch away from half supply, so a stop edge with another
* slope reads another zero. The whole deck read about a step higher than this
* deck did with two kit inv_2 on stop.
xmp_stop stop stop_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_stop stop stop_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_stop stop 0 7f

* reference loads of the top level: retime's clock input and the wire
xload_retime ref_r ref vdd 0 sg13g2_inv_1
cw_ref ref 0 6f

* TDC with the dither off and the swap at swap_level, and one inverter on every output bit
vswap swap 0 {swap_level}
xtdc ref stop clk78 swap 0 0 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7
+ q6 q5 q4 q3 q2 q1 q0 vdd 0 tdc
xload_q24 q24_l q24 vdd 0 sg13g2_inv_1
xload_q23 q23_l q23 vdd 0 sg13g2_inv_1
xload_q22 q22_l q22 vdd 0 sg13g2_inv_1
xload_q21 q21_l q21 vdd 0 sg13g2_inv_1
xload_q20 q20_l q20 vdd 0 sg13g2_inv_1
xload_q19 q19_l q19 vdd 0 sg13g2_inv_1
xload_q18 q18_l q18 vdd 0 sg13g2_inv_1
xload_q17 q17_l q17 vdd 0 sg13g2_inv_1
xload_q16 q16_l q16 vdd 0 sg13g2_inv_1
xload_q15 q15_l q15 vdd 0 sg13g2_inv_1
xload_q14 q14_l q14 vdd 0 sg13g2_inv_1
xload_q13 q13_l q13 vdd 0 sg13g2_inv_1
xload_q12 q12_l q12 vdd 0 sg13g2_inv_1
xload_q11 q11_l q11 vdd 0 sg13g2_inv_1
xload_q10 q10_l q10 vdd 0 sg13g2_inv_1
xload_q9 q9_l q9 vdd 0 sg13g2_inv_1
xload_q8 q8_l q8 vdd 0 sg13g2_inv_1
xload_q7 q7_l q7 vdd 0 sg13g2_inv_1
xload_q6 q6_l q6 vdd 0 sg13g2_inv_1
xload_q5 q5_l q5 vdd 0 sg13g2_inv_1
xload_q4 q4_l q4 vdd 0 sg13g2_inv_1
xload_q3 q3_l q3 vdd 0 sg13g2_inv_1
xload_q2 q2_l q2 vdd 0 sg13g2_inv_1
xload_q1 q1_l q1 vdd 0 sg13g2_inv_1
xload_q0 q0_l q0 vdd 0 sg13g2_inv_1

* 1 Gohm from every node gives the dynamic nodes a DC path
.options method=trap klu rshunt=1e9
.tran 20p {tstop} 0 200p

.control
set wr_singlescale
set wr_vecnames
run
wrdata tdc_step.txt v(ref) v(stop) v(clk78) v(q24) v(q23) v(q22) v(q21) v(q20) v(q19) v(q18) v(q17) v(q16) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
