* tdc bench circuit

* supplies, split to read each block's current
vdd vdd 0 {vdd}
vdd_refbuf vdd_refbuf 0 {vdd}
vdd_tdc vdd_tdc 0 {vdd}

* reference
* 156.25 MHz square of 1.2 V peak to peak through 50 ohm, rising through zero at
* 1.6 ns + k 6.4 ns. It starts at its mean, so the coupling capacitor needs no settling.
vsource source 0 pwl(0 0 1.55n 0 1.65n 0.6 4.75n 0.6 4.85n -0.6 7.95n -0.6 8.05n 0.6) r=1.65n
rsource source ref_in 50
xrefbuf ref_in ref clk78 vdd_refbuf 0 refbuf

* retime clock input and logic clock input
xretime_load retime_clock ref vdd 0 sg13g2_buf_2
xlogic_load logic_clock clk78 vdd 0 sg13g2_buf_4

* stop
* One falling edge of the drive at 8 ns gives the offset between the stop and
* reference paths. Each pass then replaces the drive with its own edges.
vstop stop_drive 0 pwl(0 {vdd} 7.985n {vdd} 8.015n 0 11.185n 0 11.215n {vdd})
* a kit inverter drives stop, as in the divider's output stage
xstop_driver stop stop_drive vdd 0 sg13g2_inv_2

* swap and dither, from kit buffers as from the logic
vswap swap_drive 0 pwl(0 0 1n 0)
vdither1 dither1_drive 0 pwl(0 0 1n 0)
vdither0 dither0_drive 0 pwl(0 0 1n 0)
xswap_driver swap swap_drive vdd 0 sg13g2_buf_1
xdither1_driver dither1 dither1_drive vdd 0 sg13g2_buf_1
xdither0_driver dither0 dither0_drive vdd 0 sg13g2_buf_1

xtdc ref stop clk78 swap dither1 dither0 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11
+ q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd_tdc 0 tdc

* logic inputs
xload24 load24 q24 vdd 0 sg13g2_inv_1
xload23 load23 q23 vdd 0 sg13g2_inv_1
xload22 load22 q22 vdd 0 sg13g2_inv_1
xload21 load21 q21 vdd 0 sg13g2_inv_1
xload20 load20 q20 vdd 0 sg13g2_inv_1
xload19 load19 q19 vdd 0 sg13g2_inv_1
xload18 load18 q18 vdd 0 sg13g2_inv_1
xload17 load17 q17 vdd 0 sg13g2_inv_1
xload16 load16 q16 vdd 0 sg13g2_inv_1
xload15 load15 q15 vdd 0 sg13g2_inv_1
xload14 load14 q14 vdd 0 sg13g2_inv_1
xload13 load13 q13 vdd 0 sg13g2_inv_1
xload12 load12 q12 vdd 0 sg13g2_inv_1
xload11 load11 q11 vdd 0 sg13g2_inv_1
xload10 load10 q10 vdd 0 sg13g2_inv_1
xload9 load9 q9 vdd 0 sg13g2_inv_1
xload8 load8 q8 vdd 0 sg13g2_inv_1
xload7 load7 q7 vdd 0 sg13g2_inv_1
xload6 load6 q6 vdd 0 sg13g2_inv_1
xload5 load5 q5 vdd 0 sg13g2_inv_1
xload4 load4 q4 vdd 0 sg13g2_inv_1
xload3 load3 q3 vdd 0 sg13g2_inv_1
xload2 load2 q2 vdd 0 sg13g2_inv_1
xload1 load1 q1 vdd 0 sg13g2_inv_1
xload0 load0 q0 vdd 0 sg13g2_inv_1

* wire load estimate
cw_ref ref 0 6f
cw_stop stop 0 4f
cw_clk78 clk78 0 10f
cw_swap swap 0 2f
cw_dither1 dither1 0 2f
cw_dither0 dither0 0 2f
cw_q24 q24 0 5f
cw_q23 q23 0 5f
cw_q22 q22 0 5f
cw_q21 q21 0 5f
cw_q20 q20 0 5f
cw_q19 q19 0 5f
cw_q18 q18 0 5f
cw_q17 q17 0 5f
cw_q16 q16 0 5f
cw_q15 q15 0 5f
cw_q14 q14 0 5f
cw_q13 q13 0 5f
cw_q12 q12 0 5f
cw_q11 q11 0 5f
cw_q10 q10 0 5f
cw_q9 q9 0 5f
cw_q8 q8 0 5f
cw_q7 q7 0 5f
cw_q6 q6 0 5f
cw_q5 q5 0 5f
cw_q4 q4 0 5f
cw_q3 q3 0 5f
cw_q2 q2 0 5f
cw_q1 q1 0 5f
cw_q0 q0 0 5f

* The default time-step control reads a 12-cell line 17% slow, and its scatter of
* a few picoseconds from edge to edge reorders neighbouring points of the sweep.
* reltol=1e-4 holds the line within about 1% and the scatter near 0.5 ps at the
* slow corner, where trtol=1 still left single codes out of order.
.options method=trap reltol=1e-4
