* tdc
.subckt tdc start stop clk78 swap dither1 dither0 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14
+ q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* swap selects
xswap_b swap_b swap vdd vss sg13g2_inv_1
xswap_on swap_on swap_b vdd vss sg13g2_inv_1

* start-stop swap
* With swap high the stop port's edge takes the start side and the start port's
* edge the stop side, so every offset behind these gates changes sign with swap.
* Each port drives one pick gate of each side, so both ports see the same load.
xpick_start_start start_pick_b start swap_b vdd vss tdc_pick
xpick_stop_start stop_pick_b stop swap_on vdd vss tdc_pick
xjoin_start start_side start_pick_b stop_pick_b vdd vss tdc_join
xpick_stop_stop stop_keep_b stop swap_b vdd vss tdc_pick
xpick_start_stop start_cross_b start swap_on vdd vss tdc_pick
xjoin_stop stop_side stop_keep_b start_cross_b vdd vss tdc_join

* input gates
* Each side is armed only once it has been seen low with clk78 low. The divider
* edge may still be high when clk78 falls and would otherwise enter as a runt
* pulse, on the start side when swap is high.
xarm_start_set arm_start_set clk78 start_side vdd vss sg13g2_nor2_1
xarm_start_latch1 arm_start clk78 arm_start_b vdd vss sg13g2_nor2_1
xarm_start_latch2 arm_start_b arm_start_set arm_start vdd vss sg13g2_nor2_1
xgate_start start_set_b start_side arm_start vdd vss sg13g2_nand2_1
xarm_stop_set arm_stop_set clk78 stop_side vdd vss sg13g2_nor2_1
xarm_stop_latch1 arm_stop clk78 arm_stop_b vdd vss sg13g2_nor2_1
xarm_stop_latch2 arm_stop_b arm_stop_set arm_stop vdd vss sg13g2_nor2_1
xgate_stop stop_set_b stop_side arm_stop vdd vss sg13g2_nand2_1

* input latches
* Both lines stay high from their edge until the next rising edge of start, at
* which clk78 is high. Each arbiter then holds its decision through the logic's
* sample at the rising edge of clk78 in between.
* The clear is taken from the start port ahead of the swap. Swap changes just
* after that sample and can glitch both sides, which must not clear the word
* before the logic has it. A dummy gives stop the same load.
xclear clear_b start clk78 vdd vss sg13g2_nand2_1
xclear_dummy clear_dummy_b stop clk78 vdd vss sg13g2_nand2_1
* each drives a dither stage
xhold_start start_latched start_set_b start_held_b vdd vss sg13g2_nand2_2
xhold_start_b start_held_b clear_b start_latched vdd vss sg13g2_nand2_1
xhold_stop stop_latched stop_set_b stop_held_b vdd vss sg13g2_nand2_2
xhold_stop_b stop_held_b clear_b stop_latched vdd vss sg13g2_nand2_1

* dither inputs
* each bit gives both phases of its switches
xdither1_off dither1_off dither1 vdd vss sg13g2_inv_1
xdither1_on dither1_on dither1_off vdd vss sg13g2_inv_1
xdither0_off dither0_off dither0 vdd vss sg13g2_inv_1
xdither0_on dither0_on dither0_off vdd vss sg13g2_inv_1

* dither stages
* Stop passes an identical stage with its loads switched off, so both edges see
* the same delay at dither 0 and zero skew stays on the middle arbiter.
xdither_start start_latched start0 dither1_on dither1_off dither0_on dither0_off vdd vss tdc_dither
xdither_stop stop_latched stop0 vss vdd vss vdd vdd vss tdc_dither

* head cells
* Every line cell must see the edge of a line cell. Driven straight from the
* dither stage's sharp edge, the first slow and fast cells differed by about
* three quarters of Δ, and the steps next to the middle arbiter were a quarter
* narrower than the mean.
xhead_start start0 start_head vdd vss tdc_fast
xhead_stop stop0 stop_head vdd vss tdc_fast
cw_start_head start_head vss 3f
cw_stop_head stop_head vss 3f

* positive half
xstart_slow1 start_head start_slow1 vdd vss tdc_slow
xstart_slow2 start_slow1 start_slow2 vdd vss tdc_slow
xstart_slow3 start_slow2 start_slow3 vdd vss tdc_slow
xstart_slow4 start_slow3 start_slow4 vdd vss tdc_slow
xstart_slow5 start_slow4 start_slow5 vdd vss tdc_slow
xstart_slow6 start_slow5 start_slow6 vdd vss tdc_slow
xstart_slow7 start_slow6 start_slow7 vdd vss tdc_slow
xstart_slow8 start_slow7 start_slow8 vdd vss tdc_slow
xstart_slow9 start_slow8 start_slow9 vdd vss tdc_slow
xstart_slow10 start_slow9 start_slow10 vdd vss tdc_slow
xstart_slow11 start_slow10 start_slow11 vdd vss tdc_slow
xstart_slow12 start_slow11 start_slow12 vdd vss tdc_slow
xstop_fast1 stop_head stop_fast1 vdd vss tdc_fast
xstop_fast2 stop_fast1 stop_fast2 vdd vss tdc_fast
xstop_fast3 stop_fast2 stop_fast3 vdd vss tdc_fast
xstop_fast4 stop_fast3 stop_fast4 vdd vss tdc_fast
xstop_fast5 stop_fast4 stop_fast5 vdd vss tdc_fast
xstop_fast6 stop_fast5 stop_fast6 vdd vss tdc_fast
xstop_fast7 stop_fast6 stop_fast7 vdd vss tdc_fast
xstop_fast8 stop_fast7 stop_fast8 vdd vss tdc_fast
xstop_fast9 stop_fast8 stop_fast9 vdd vss tdc_fast
xstop_fast10 stop_fast9 stop_fast10 vdd vss tdc_fast
xstop_fast11 stop_fast10 stop_fast11 vdd vss tdc_fast
xstop_fast12 stop_fast11 stop_fast12 vdd vss tdc_fast

* negative half
xstart_fast1 start_head start_fast1 vdd vss tdc_fast
xstart_fast2 start_fast1 start_fast2 vdd vss tdc_fast
xstart_fast3 start_fast2 start_fast3 vdd vss tdc_fast
xstart_fast4 start_fast3 start_fast4 vdd vss tdc_fast
xstart_fast5 start_fast4 start_fast5 vdd vss tdc_fast
xstart_fast6 start_fast5 start_fast6 vdd vss tdc_fast
xstart_fast7 start_fast6 start_fast7 vdd vss tdc_fast
xstart_fast8 start_fast7 start_fast8 vdd vss tdc_fast
xstart_fast9 start_fast8 start_fast9 vdd vss tdc_fast
xstart_fast10 start_fast9 start_fast10 vdd vss tdc_fast
xstart_fast11 start_fast10 start_fast11 vdd vss tdc_fast
xstart_fast12 start_fast11 start_fast12 vdd vss tdc_fast
xstop_slow1 stop_head stop_slow1 vdd vss tdc_slow
xstop_slow2 stop_slow1 stop_slow2 vdd vss tdc_slow
xstop_slow3 stop_slow2 stop_slow3 vdd vss tdc_slow
xstop_slow4 stop_slow3 stop_slow4 vdd vss tdc_slow
xstop_slow5 stop_slow4 stop_slow5 vdd vss tdc_slow
xstop_slow6 stop_slow5 stop_slow6 vdd vss tdc_slow
xstop_slow7 stop_slow6 stop_slow7 vdd vss tdc_slow
xstop_slow8 stop_slow7 stop_slow8 vdd vss tdc_slow
xstop_slow9 stop_slow8 stop_slow9 vdd vss tdc_slow
xstop_slow10 stop_slow9 stop_slow10 vdd vss tdc_slow
xstop_slow11 stop_slow10 stop_slow11 vdd vss tdc_slow
xstop_slow12 stop_slow11 stop_slow12 vdd vss tdc_slow

* line ends
* gate loads in place of a next cell, so the last step matches the others
xn_end_start_slow vss start_slow12 vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xp_end_start_slow vdd start_slow12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn_end_stop_fast vss stop_fast12 vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xp_end_stop_fast vdd stop_fast12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn_end_start_fast vss start_fast12 vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xp_end_start_fast vdd start_fast12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn_end_stop_slow vss stop_slow12 vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xp_end_stop_slow vdd stop_slow12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* arbiters
xbit24 start_slow12 stop_fast12 q24 vdd vss tdc_bit
xbit23 start_slow11 stop_fast11 q23 vdd vss tdc_bit
xbit22 start_slow10 stop_fast10 q22 vdd vss tdc_bit
xbit21 start_slow9 stop_fast9 q21 vdd vss tdc_bit
xbit20 start_slow8 stop_fast8 q20 vdd vss tdc_bit
xbit19 start_slow7 stop_fast7 q19 vdd vss tdc_bit
xbit18 start_slow6 stop_fast6 q18 vdd vss tdc_bit
xbit17 start_slow5 stop_fast5 q17 vdd vss tdc_bit
xbit16 start_slow4 stop_fast4 q16 vdd vss tdc_bit
xbit15 start_slow3 stop_fast3 q15 vdd vss tdc_bit
xbit14 start_slow2 stop_fast2 q14 vdd vss tdc_bit
xbit13 start_slow1 stop_fast1 q13 vdd vss tdc_bit
xbit12 start_head stop_head q12 vdd vss tdc_bit
xbit11 start_fast1 stop_slow1 q11 vdd vss tdc_bit
xbit10 start_fast2 stop_slow2 q10 vdd vss tdc_bit
xbit9 start_fast3 stop_slow3 q9 vdd vss tdc_bit
xbit8 start_fast4 stop_slow4 q8 vdd vss tdc_bit
xbit7 start_fast5 stop_slow5 q7 vdd vss tdc_bit
xbit6 start_fast6 stop_slow6 q6 vdd vss tdc_bit
xbit5 start_fast7 stop_slow7 q5 vdd vss tdc_bit
xbit4 start_fast8 stop_slow8 q4 vdd vss tdc_bit
xbit3 start_fast9 stop_slow9 q3 vdd vss tdc_bit
xbit2 start_fast10 stop_slow10 q2 vdd vss tdc_bit
xbit1 start_fast11 stop_slow11 q1 vdd vss tdc_bit
xbit0 start_fast12 stop_slow12 q0 vdd vss tdc_bit

* wire load estimate
cw_start0 start0 vss 1f
cw_stop0 stop0 vss 1f
cw_start_latched start_latched vss 1f
cw_stop_latched stop_latched vss 1f
cw_dither1_off dither1_off vss 1f
cw_dither1_on dither1_on vss 1f
cw_dither0_off dither0_off vss 1f
cw_dither0_on dither0_on vss 1f
cw_start_set_b start_set_b vss 0.5f
cw_stop_set_b stop_set_b vss 0.5f
cw_start_held_b start_held_b vss 0.5f
cw_stop_held_b stop_held_b vss 0.5f
cw_clear_b clear_b vss 2f
cw_clear_dummy_b clear_dummy_b vss 0.5f
cw_swap_b swap_b vss 1f
cw_swap_on swap_on vss 1f
cw_start_pick_b start_pick_b vss 0.5f
cw_stop_pick_b stop_pick_b vss 0.5f
cw_stop_keep_b stop_keep_b vss 0.5f
cw_start_cross_b start_cross_b vss 0.5f
cw_start_side start_side vss 1f
cw_stop_side stop_side vss 1f
cw_arm_start arm_start vss 1f
cw_arm_start_b arm_start_b vss 0.5f
cw_arm_start_set arm_start_set vss 0.5f
cw_arm_stop arm_stop vss 1f
cw_arm_stop_b arm_stop_b vss 0.5f
cw_arm_stop_set arm_stop_set vss 0.5f
cw_start_slow1 start_slow1 vss 1f
cw_stop_fast1 stop_fast1 vss 1f
cw_start_fast1 start_fast1 vss 1f
cw_stop_slow1 stop_slow1 vss 1f
cw_start_slow2 start_slow2 vss 1f
cw_stop_fast2 stop_fast2 vss 1f
cw_start_fast2 start_fast2 vss 1f
cw_stop_slow2 stop_slow2 vss 1f
cw_start_slow3 start_slow3 vss 1f
cw_stop_fast3 stop_fast3 vss 1f
cw_start_fast3 start_fast3 vss 1f
cw_stop_slow3 stop_slow3 vss 1f
cw_start_slow4 start_slow4 vss 1f
cw_stop_fast4 stop_fast4 vss 1f
cw_start_fast4 start_fast4 vss 1f
cw_stop_slow4 stop_slow4 vss 1f
cw_start_slow5 start_slow5 vss 1f
cw_stop_fast5 stop_fast5 vss 1f
cw_start_fast5 start_fast5 vss 1f
cw_stop_slow5 stop_slow5 vss 1f
cw_start_slow6 start_slow6 vss 1f
cw_stop_fast6 stop_fast6 vss 1f
cw_start_fast6 start_fast6 vss 1f
cw_stop_slow6 stop_slow6 vss 1f
cw_start_slow7 start_slow7 vss 1f
cw_stop_fast7 stop_fast7 vss 1f
cw_start_fast7 start_fast7 vss 1f
cw_stop_slow7 stop_slow7 vss 1f
cw_start_slow8 start_slow8 vss 1f
cw_stop_fast8 stop_fast8 vss 1f
cw_start_fast8 start_fast8 vss 1f
cw_stop_slow8 stop_slow8 vss 1f
cw_start_slow9 start_slow9 vss 1f
cw_stop_fast9 stop_fast9 vss 1f
cw_start_fast9 start_fast9 vss 1f
cw_stop_slow9 stop_slow9 vss 1f
cw_start_slow10 start_slow10 vss 1f
cw_stop_fast10 stop_fast10 vss 1f
cw_start_fast10 start_fast10 vss 1f
cw_stop_slow10 stop_slow10 vss 1f
cw_start_slow11 start_slow11 vss 1f
cw_stop_fast11 stop_fast11 vss 1f
cw_start_fast11 start_fast11 vss 1f
cw_stop_slow11 stop_slow11 vss 1f
cw_start_slow12 start_slow12 vss 1f
cw_stop_fast12 stop_fast12 vss 1f
cw_start_fast12 start_fast12 vss 1f
cw_stop_slow12 stop_slow12 vss 1f
cw_q24 q24 vss 2f
cw_q23 q23 vss 2f
cw_q22 q22 vss 2f
cw_q21 q21 vss 2f
cw_q20 q20 vss 2f
cw_q19 q19 vss 2f
cw_q18 q18 vss 2f
cw_q17 q17 vss 2f
cw_q16 q16 vss 2f
cw_q15 q15 vss 2f
cw_q14 q14 vss 2f
cw_q13 q13 vss 2f
cw_q12 q12 vss 2f
cw_q11 q11 vss 2f
cw_q10 q10 vss 2f
cw_q9 q9 vss 2f
cw_q8 q8 vss 2f
cw_q7 q7 vss 2f
cw_q6 q6 vss 2f
cw_q5 q5 vss 2f
cw_q4 q4 vss 2f
cw_q3 q3 vss 2f
cw_q2 q2 vss 2f
cw_q1 q1 vss 2f
cw_q0 q0 vss 2f
.ends tdc

* fast delay cell
.subckt tdc_fast a y vdd vss
* near-equal rise and fall, fan-out of two
xn1 mid a vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xp1 mid a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn2 y mid vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xp2 y mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* Gate load that trims the step back down. The larger arbiters load every tap,
* and behind the slow cell's slower mid node that widened the step by about a
* fifth at every corner.
xn_trim vss mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* wire load estimate
cw_mid mid vss 0.3f
.ends tdc_fast

* slow delay cell
.subckt tdc_slow a y vdd vss
* near-equal rise and fall, fan-out of two
xn1 mid a vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xp1 mid a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn2 y mid vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
xp2 y mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* sets the step, through the switch of the dither loads so the two track
xload mid vdd vss vdd vss tdc_load
* wire load estimate
cw_mid mid vss 0.3f
.ends tdc_slow

* dither stage
.subckt tdc_dither a y on1 off1 on0 off0 vdd vss
* 2.4 times the slow cell's first inverter. Behind the latch's slower edge one
* load then moves the head cell's output by a quarter step, as simulated at the
* fast corner. Mismatch samples read the dither step about 5% further above a
* quarter step than the typical corner does, so the size puts the corners'
* ratios a little below one.
xn1 mid a vss vss sg13_lv_nmos w=1.155u l=0.13u ng=1 ad=0.3927p as=0.3927p pd=2.990u ps=2.990u m=2
xp1 mid a vdd vdd sg13_lv_pmos w=1.820u l=0.13u ng=1 ad=0.6188p as=0.6188p pd=4.320u ps=4.320u m=2
* four times the cell's second inverter, so start0 switches fast and the shift
* is set at mid
xn2 y mid vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u m=4
xp2 y mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=4
* one load for the low bit, two for the high bit
xload0 mid on0 off0 vdd vss tdc_load
xload1a mid on1 off1 vdd vss tdc_load
xload1b mid on1 off1 vdd vss tdc_load
* wire load estimate
cw_mid mid vss 1f
.ends tdc_dither

* step load
.subckt tdc_load node on off vdd vss
* 2 fF at the smallest MIM size
xc_step plate vss cap_cmim w=1.14u l=1.14u
* Small transmission gate. Its channel adds to the load and its resistance
* filters it, alike in the slow cell and in the dither stage, so the dither step
* follows the step over corners. A bare cap_cmim in the slow cell left the
* dither step 10% further off a quarter step at slow_cold than at typical.
xn_switch node on plate vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp_switch node off plate vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* holds a switched-off plate at vss, so it cannot float out of the rails
xn_clear plate off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends tdc_load

* arbiter
.subckt tdc_bit start stop q vdd vss

* cross-coupled nand pair
* Each input drives the upper device, so the first arrival pulls its own side
* low at once. A threshold offset between the two inputs moves the bit's
* decision, so every device has four times the first cut's gate area at the
* same W/L, which halves that offset. Width and length are both doubled rather
* than the width alone, which keeps the overlap capacitance that couples one
* decision back into the lines at twice the first cut's.
xn_start1 start_first_b start arb_start vss sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xp_start1 start_first_b start vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn_stop1 stop_first_b stop arb_stop vss sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xp_stop1 stop_first_b stop vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* cross coupling
xn_start2 arb_start stop_first_b vss vss sg13_lv_nmos w=1.2u l=0.26u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xp_start2 start_first_b stop_first_b vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xn_stop2 arb_stop start_first_b vss vss sg13_lv_nmos w=1.2u l=0.26u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xp_stop2 stop_first_b start_first_b vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* output
xout q start_first_b vdd vss sg13g2_inv_1
* same load on the other side
xout_b stop_first stop_first_b vdd vss sg13g2_inv_1

* wire load estimate
cw_start_first_b start_first_b vss 0.5f
cw_stop_first_b stop_first_b vss 0.5f
.ends tdc_bit

* swap pick gate
.subckt tdc_pick y a enable vdd vss
* A rising port edge is timed through the input device, and its offset stays in
* the zero after the swap averages, so it has the arbiter input's gate area.
xn_input y a mid vss sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* Below the input and held on through the conversion, so its internal node is
* already at vss. Twice as wide so the stack's delay is mostly the input's.
xn_enable mid enable vss vss sg13_lv_nmos w=1.6u l=0.26u ng=1 ad=0.544p as=0.544p pd=4.28u ps=4.28u
* pull-ups only restore the node after the timed edge
xp_input y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp_enable y enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* wire load estimate
cw_mid mid vss 0.3f
.ends tdc_pick

* swap join gate
.subckt tdc_join y a_b b_b vdd vss
* The side's rising edge comes through one of these pMOS, and its offset stays
* in the zero after the swap averages, so each has twice the gate area of the
* arbiter's input nMOS.
xp_a y a_b vdd vdd sg13_lv_pmos w=1.6u l=0.26u ng=1 ad=0.544p as=0.544p pd=4.28u ps=4.28u
xp_b y b_b vdd vdd sg13_lv_pmos w=1.6u l=0.26u ng=1 ad=0.544p as=0.544p pd=4.28u ps=4.28u
* the falling side only arms the gates, so the stack is small
xn_a y a_b mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn_b mid b_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* wire load estimate
cw_mid mid vss 0.2f
.ends tdc_join
