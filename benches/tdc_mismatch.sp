* tdc mismatch bench

.include $ROOT/benches/tdc_circuit.inc

* plan
* One pass of ten conversions: dither codes 0 to 3 at -40 ps, zero skew with
* swap low and high, and dither codes 0 to 3 at +40 ps, as in the tdc bench.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) v(ref) v(stop) v(clk78) v(swap) v(dither1) v(dither0) v(xtdc.start0)
+ v(xtdc.stop0) v(xtdc.start_fast1) v(xtdc.start_slow1) v(q24) v(q23) v(q22) v(q21) v(q20)
+ v(q19) v(q18) v(q17) v(q16) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7)
+ v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) vdd_tdc#branch vdd_refbuf#branch

* Vectors made before the first analysis live in the constant plot and are seen
* from every later plot, so whatever one run hands to the next is made here.
let period = 6.4n
let count = 10
let skew = vector(count)*0
let dither = vector(count)*0
* The plan's swap states are called swapped. A vector called swap would be
* shadowed by the swap node's own vector in every plot after a run.
let swapped = vector(count)*0
let k = 0
while k < 4
  let skew[k] = -40p
  let dither[k] = k
  let skew[k + 6] = 40p
  let dither[k + 6] = k
  let k = k + 1
end
let swapped[5] = 1
let offset = vector(2)*0
let first = vector(2)*0
let clock = vector(2)*0

* measure the path offset at the first reference edge after start-up
tran 20p 10.4n 0 200p
let half = v(vdd)[0]/2
meas tran ref_edge when v(ref)=$&half rise=1 td=7.5n
meas tran stop_edge when v(stop)=$&half rise=1 td=7.5n
meas tran ref_fall when v(ref)=$&half fall=1 td=3n
meas tran clk78_edge when v(clk78)=$&half cross=1 td=$&ref_fall
meas tran clk78_level find v(clk78) at=$&ref_edge
meas tran start_level find v(xtdc.start0) at=$&ref_edge
meas tran stop_level find v(xtdc.stop0) at=$&ref_edge
let offset[0] = ref_edge - stop_edge
let clock[0] = clk78_edge - ref_fall

* The first edge converts when clk78 is low and both lines start cleared, which
* saves the tdc bench's extra warm-up cycle. A line still set from the
* operating point is only cleared by the next edge with clk78 high.
let first[0] = 1
if clk78_level > half
  let first[0] = 2
else
  if start_level > half
    let first[0] = 3
  end
  if stop_level > half
    let first[0] = 3
  end
end
let edge = first[0]

* Otherwise rerun up to the first converting edge, with stop keeping its
* rhythm, and measure the offset again there. The start and stop inputs drive
* gates whose other input is clk78, and an offset taken at an edge with clk78
* high put the zero-skew conversion 1.5 to 2 ps off zero.
if edge > 1
  let stop_pwl = vector(8*edge + 2)*0
  let stop_pwl[1] = v(vdd)[0]
  let j = 0
  while j < edge
    let fall = 8n + j*period
    let stop_pwl[8*j + 2] = fall - 15p
    let stop_pwl[8*j + 3] = v(vdd)[0]
    let stop_pwl[8*j + 4] = fall + 15p
    let stop_pwl[8*j + 5] = 0
    let stop_pwl[8*j + 6] = fall + period/2 - 15p
    let stop_pwl[8*j + 7] = 0
    let stop_pwl[8*j + 8] = fall + period/2 + 15p
    let stop_pwl[8*j + 9] = v(vdd)[0]
    let j = j + 1
  end
  alter @vstop[pwl] = stop_pwl
  let tstop = 1.6n + edge*period + 2.4n
  tran 20p $&tstop 0 200p
  let half = v(vdd)[0]/2
  let window = 1.6n + first[0]*period - 0.5n
  meas tran ref_edge when v(ref)=$&half rise=1 td=$&window
  meas tran stop_edge when v(stop)=$&half rise=1 td=$&window
  let offset[0] = ref_edge - stop_edge
end

* a rerun starts a new plot, which no longer sees edge
let edge = first[0]
let offset_ps = offset[0]*1e12
let clock_ps = clock[0]*1e12
echo tdc mismatch bench: stop path offset $&offset_ps ps, first conversion at reference edge $&edge
echo tdc mismatch bench: clk78 $&clock_ps ps after the falling reference edge
echo first_edge $&edge > tdc_plan

* build the stop, swap and dither drives
* Edges before the first conversion and between conversions take the skew of
* the next conversion, so stop keeps the divider's 6.4 ns rhythm.
let edges = edge + 2*count - 1
let stop_pwl = vector(8*edges + 2)*0
let swap_pwl = vector(4*count + 2)*0
let dither1_pwl = vector(4*count + 2)*0
let dither0_pwl = vector(4*count + 2)*0
let stop_pwl[1] = v(vdd)[0]
let j = 0
while j < edges
  let n = floor((j - edge + 1)/2)
  if n < 0
    let n = 0
  end
  let fall = 1.6n + j*period + skew[n] + offset[0]
  let stop_pwl[8*j + 2] = fall - 15p
  let stop_pwl[8*j + 3] = v(vdd)[0]
  let stop_pwl[8*j + 4] = fall + 15p
  let stop_pwl[8*j + 5] = 0
  let stop_pwl[8*j + 6] = fall + period/2 - 15p
  let stop_pwl[8*j + 7] = 0
  let stop_pwl[8*j + 8] = fall + period/2 + 15p
  let stop_pwl[8*j + 9] = v(vdd)[0]
  let j = j + 1
end

* Swap changes 100 ps after the rising clk78 edge at which the logic samples
* the word before, as from the logic's flop. The first conversion runs
* unswapped, and its change may fall before the run starts.
let n = 0
while n < count
  let convert = 1.6n + (edge + 2*n)*period
  let change = convert - 1.5*period + clock[0] + 100p
  if change < 100p
    let change = 100p
  end
  let swap_pwl[4*n + 2] = change - 15p
  let swap_pwl[4*n + 3] = swap_pwl[4*n + 1]
  let swap_pwl[4*n + 4] = change + 15p
  let swap_pwl[4*n + 5] = swapped[n]*v(vdd)[0]
  let change = convert - 0.75*period
  let bit1 = floor(dither[n]/2)
  let bit0 = dither[n] - 2*bit1
  let dither1_pwl[4*n + 2] = change - 15p
  let dither1_pwl[4*n + 3] = dither1_pwl[4*n + 1]
  let dither1_pwl[4*n + 4] = change + 15p
  let dither1_pwl[4*n + 5] = bit1*v(vdd)[0]
  let dither0_pwl[4*n + 2] = change - 15p
  let dither0_pwl[4*n + 3] = dither0_pwl[4*n + 1]
  let dither0_pwl[4*n + 4] = change + 15p
  let dither0_pwl[4*n + 5] = bit0*v(vdd)[0]
  let n = n + 1
end
alter @vstop[pwl] = stop_pwl
alter @vswap[pwl] = swap_pwl
alter @vdither1[pwl] = dither1_pwl
alter @vdither0[pwl] = dither0_pwl

* run up to the reference edge after the last conversion
let tstop = 1.6n + edges*period + 0.5n
echo tdc mismatch bench: $&count conversions up to $&tstop s
tran 20p $&tstop 0 200p
wrdata tdc_pass1 v(vdd) v(ref) v(stop) v(clk78) v(swap) v(dither1) v(dither0) v(xtdc.start0)
+ v(xtdc.stop0) v(xtdc.start_fast1) v(xtdc.start_slow1) v(q24) v(q23) v(q22) v(q21) v(q20)
+ v(q19) v(q18) v(q17) v(q16) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7)
+ v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vdd_tdc) i(vdd_refbuf)
.endc
.end
