* txclock loop settling with a phase-domain DCO and dividers

* corner, cells and this run's settings
* scripts/settle_bench.py writes these files into the run folder: corner.inc
* (kit header and cells), settle_run.inc (tstop, solver, reference coupling,
* start phase, fitted band and fine gains and retime delay) and
* settle_logic.inc (the logic in d_cosim).
.include corner.inc
.include settle_run.inc
.param t_ref=6.4n

* supply
vdd vdd 0 {vdd}

* reference, 156.25 MHz with 40 ps edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 0 40p 40p {t_ref/2-40p} {t_ref})
rref ref_src ref_in 50
xrefbuf ref_in ref clk78 vdd 0 refbuf

* reference loads of the top level: retime's clock input and the wire
xload_retime ref_r ref vdd 0 sg13g2_inv_1
cw_ref ref 0 6f

* DCO as a phase accumulator
* detune is the fitted frequency's offset from 5 GHz in MHz at the logic's fine
* bits (band frequency at code 0 and each bit's gain in Hz). No node runs at
* 5 GHz: each oscillator below accumulates the DCO phase over 32 and schedules
* its own edges, which the analog solver then meets exactly.
bdetune detune 0 v={(f_band - 5e9 + (g_fine0*v(fine0) + g_fine1*v(fine1) + g_fine2*v(fine2)
+ + g_fine3*v(fine3) + g_fine4*v(fine4) + g_fine5*v(fine5) + g_fine6*v(fine6)
+ + g_fine7*v(fine7) + g_fine8*v(fine8)) / vdd) * 1e-6}

* divider output, one rising edge every 32 DCO cycles
* Each oscillator rises as its phase passes half a cycle, in degrees here.
adivider detune d_divider divider_phase
.model divider_phase d_osc(cntl_array=[-1000 1000] freq_array=[125e6 187.5e6] duty_cycle=0.5
+ init_phase={phase_start} rise_delay=1e-12 fall_delay=1e-12)

* stop source with the 40 ps linear edges of the TDC step deck, so the stop
* driver has the same delay in both decks
astop_src [d_divider] [stop_src] stop_dac
.model stop_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=40e-12 t_fall=40e-12
rstop stop_src stop_in 50
xstop1 stop_b stop_in vdd 0 sg13g2_inv_1

* stop driver and wires as div16's output in the top level
xmp_stop stop stop_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_stop stop stop_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_stop stop 0 7f

* Johnson state of the divider
* Bit k rises 2k - 14 DCO cycles after the divider edge, so the state turns
* 11111111 on the divider edge, as div16's does. Bit 7 is the divider output.
astate6 detune d_state6 state6_phase
.model state6_phase d_osc(cntl_array=[-1000 1000] freq_array=[125e6 187.5e6] duty_cycle=0.5
+ init_phase={phase_start+22.5} rise_delay=1e-12 fall_delay=1e-12)
astate5 detune d_state5 state5_phase
.model state5_phase d_osc(cntl_array=[-1000 1000] freq_array=[125e6 187.5e6] duty_cycle=0.5
+ init_phase={phase_start+45} rise_delay=1e-12 fall_delay=1e-12)
astate4 detune d_state4 state4_phase
.model state4_phase d_osc(cntl_array=[-1000 1000] freq_array=[125e6 187.5e6] duty_cycle=0.5
+ init_phase={phase_start+67.5} rise_delay=1e-12 fall_delay=1e-12)
astate3 detune d_state3 state3_phase
.model state3_phase d_osc(cntl_array=[-1000 1000] freq_array=[125e6 187.5e6] duty_cycle=0.5
+ init_phase={phase_start+90} rise_delay=1e-12 fall_delay=1e-12)
astate2 detune d_state2 state2_phase
.model state2_phase d_osc(cntl_array=[-1000 1000] freq_array=[125e6 187.5e6] duty_cycle=0.5
+ init_phase={phase_start+112.5} rise_delay=1e-12 fall_delay=1e-12)
astate1 detune d_state1 state1_phase
.model state1_phase d_osc(cntl_array=[-1000 1000] freq_array=[125e6 187.5e6] duty_cycle=0.5
+ init_phase={phase_start+135} rise_delay=1e-12 fall_delay=1e-12)
astate0 detune d_state0 state0_phase
.model state0_phase d_osc(cntl_array=[-1000 1000] freq_array=[125e6 187.5e6] duty_cycle=0.5
+ init_phase={phase_start+157.5} rise_delay=1e-12 fall_delay=1e-12)

* retime on the delayed reference
* The delay puts the sample mid-state in lock, as the retime block does.
aretime_clock [ref] [retime_clock] retime_clock_adc
.model retime_clock_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={t_retime}
+ fall_delay={t_retime}
aflop7 d_divider retime_clock NULL NULL d_rstate7 NULL retime_flop
aflop6 d_state6 retime_clock NULL NULL d_rstate6 NULL retime_flop
aflop5 d_state5 retime_clock NULL NULL d_rstate5 NULL retime_flop
aflop4 d_state4 retime_clock NULL NULL d_rstate4 NULL retime_flop
aflop3 d_state3 retime_clock NULL NULL d_rstate3 NULL retime_flop
aflop2 d_state2 retime_clock NULL NULL d_rstate2 NULL retime_flop
aflop1 d_state1 retime_clock NULL NULL d_rstate1 NULL retime_flop
aflop0 d_state0 retime_clock NULL NULL d_rstate0 NULL retime_flop
.model retime_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12
aretime_out [d_rstate7 d_rstate6 d_rstate5 d_rstate4 d_rstate3 d_rstate2 d_rstate1 d_rstate0]
+ [rstate7 rstate6 rstate5 rstate4 rstate3 rstate2 rstate1 rstate0] retime_dac
.model retime_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=30e-12 t_fall=30e-12

* TDC with the logic's swap and dither, and one inverter on every output bit
xtdc ref stop clk78 tdc_swap dither1 dither0 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11
+ q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 tdc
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

* comparator decision held low
vdcc_out_src dcc_out_src 0 0
rdcc_out dcc_out_src dcc_out 1k

* logic
.include settle_logic.inc

* start
* The reference coupling capacitor starts at its steady state, and clk78
* starts high, as in the whole deck.
.ic v(xrefbuf.in)={refbuf_bias-vdd/2}
.ic v(xrefbuf.xdiv.net5)={vdd}

* 1 Gohm from every node gives the dynamic nodes a DC path
* settle_run.inc adds reltol, the same as in the TDC step run
.options method=trap rshunt=1e9
.tran 20p {tstop} 0 200p

.control
* keep trtol at 7 like the TDC step deck
* ngspice drops it to 1 in a deck with XSPICE devices unless xtrtol is set.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(ref) v(stop) v(clk78) v(detune) v(q24) v(q23) v(q22) v(q21) v(q20) v(q19) v(q18) v(q17) v(q16) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(fine8) v(fine7) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(rstate7) v(rstate0) v(dither1) v(dither0) v(tdc_swap)
.endc
.end
