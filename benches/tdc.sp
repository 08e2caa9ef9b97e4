* tdc bench

* circuit, shared with the tdc_mismatch bench
.include $ROOT/benches/tdc_circuit.inc

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) v(ref) v(stop) v(clk78) v(swap) v(dither1) v(dither0) v(xtdc.start0)
+ v(xtdc.stop0) v(xtdc.start_fast1) v(xtdc.start_slow1) v(q24) v(q23) v(q22) v(q21) v(q20)
+ v(q19) v(q18) v(q17) v(q16) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7)
+ v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) vdd_tdc#branch vdd_refbuf#branch

* Vectors made before the first analysis live in the constant plot and are seen
* from every later plot, so whatever one pass hands to the next is made here.
* vector(n) counts from 0 to n - 1, so each plan starts from vector(n)*0.
let period = 6.4n
let ends = 4
let spacing = 1.5
let count = vector(2)*0
let count[0] = 12
let skew = vector(count[0])*0
let dither = vector(count[0])*0
* The plan's swap states are called swapped. A vector called swap would be
* shadowed by the swap node's own vector in every plot after a run.
let swapped = vector(count[0])*0
let offset = vector(2)*0
let first = vector(2)*0
let clock = vector(2)*0
let fit = vector(2)*0
let passes = 2
let pass = 1

* measure the path offset, the clk78 delay and the converting edges
tran 20p 8.6n 0 200p
let half = v(vdd)[0]/2
meas tran ref_edge when v(ref)=$&half rise=1 td=7.5n
meas tran stop_edge when v(stop)=$&half rise=1 td=7.5n
meas tran ref_fall when v(ref)=$&half fall=1 td=3n
meas tran clk78_edge when v(clk78)=$&half cross=1 td=$&ref_fall
meas tran clk78_level find v(clk78) at=$&ref_edge
let offset[0] = ref_edge - stop_edge
let clock[0] = clk78_edge - ref_fall
let first[0] = 2
if clk78_level < half
  let first[0] = 3
end
let offset_ps = offset[0]*1e12
let clock_ps = clock[0]*1e12
let first_edge = first[0]
echo tdc bench: stop path offset $&offset_ps ps, clk78 $&clock_ps ps after the falling reference edge
echo tdc bench: first conversion at reference edge $&first_edge

* plan pass 1
* Dither codes 0 to 3 at -40 ps and at +40 ps give the local step near zero to
* an eighth of a step at each end, and the dither step from the start line.
* Zero skew is converted with swap low and high. The last two conversions put
* the divider edge's fall 200 ps after clk78 falls, on the stop side and then
* on the start side, where an unarmed input would take it as a runt.
let late = clock[0] + 200p
let k = 0
while k < 4
  let skew[k] = -40p
  let dither[k] = k
  let skew[k + 6] = 40p
  let dither[k + 6] = k
  let k = k + 1
end
let swapped[5] = 1
let skew[10] = late
let skew[11] = late
let swapped[11] = 1

while pass <= passes

  * build the stop, swap and dither drives
  * Edges before the first conversion and between conversions take the skew of
  * the next conversion, so stop keeps the divider's 6.4 ns rhythm.
  let edges = first[0] + 2*count[0] - 1
  let stop_pwl = vector(8*edges + 2)*0
  let swap_pwl = vector(4*count[0] + 2)*0
  let dither1_pwl = vector(4*count[0] + 2)*0
  let dither0_pwl = vector(4*count[0] + 2)*0
  let stop_pwl[1] = v(vdd)[0]
  let j = 0
  while j < edges
    let n = floor((j - first[0] + 1)/2)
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
  * the word before, as from the logic's flop, so every change also tests that
  * the held word survives it.
  let n = 0
  while n < count[0]
    let convert = 1.6n + (first[0] + 2*n)*period
    let change = convert - 1.5*period + clock[0] + 100p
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
  let tstop = 1.6n + (first[0] + 2*count[0] - 1)*period + 0.5n
  let conversions = count[0]
  echo tdc bench: pass $&pass, $&conversions conversions up to $&tstop s
  tran 20p $&tstop 0 200p
  if pass = 1
    set wave = tdc_pass1
  else
    set wave = tdc_pass2
  end
  wrdata $wave v(vdd) v(ref) v(stop) v(clk78) v(swap) v(dither1) v(dither0) v(xtdc.start0)
+ v(xtdc.stop0) v(xtdc.start_fast1) v(xtdc.start_slow1) v(q24) v(q23) v(q22) v(q21) v(q20)
+ v(q19) v(q18) v(q17) v(q16) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7)
+ v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vdd_tdc) i(vdd_refbuf)

  if pass < passes
    * count the ones of each conversion in the middle of its hold
    let half = v(vdd)[0]/2
    let ones = (v(q24) gt half) + (v(q23) gt half) + (v(q22) gt half) + (v(q21) gt half)
    let ones = ones + (v(q20) gt half) + (v(q19) gt half) + (v(q18) gt half) + (v(q17) gt half)
    let ones = ones + (v(q16) gt half) + (v(q15) gt half) + (v(q14) gt half) + (v(q13) gt half)
    let ones = ones + (v(q12) gt half) + (v(q11) gt half) + (v(q10) gt half) + (v(q9) gt half)
    let ones = ones + (v(q8) gt half) + (v(q7) gt half) + (v(q6) gt half) + (v(q5) gt half)
    let ones = ones + (v(q4) gt half) + (v(q3) gt half) + (v(q2) gt half) + (v(q1) gt half)
    let ones = ones + (v(q0) gt half)

    * fit ones against skew over the unswapped code 0 words at -40, 0 and +40 ps
    let points = 0
    let sx = 0
    let sy = 0
    let sxx = 0
    let sxy = 0
    let n = 0
    while n < 10
      let sample = 1.6n + (first[0] + 2*n)*period + 0.75*period
      meas tran word find ones at=$&sample
      let use = 0
      if dither[n] = 0
        if swapped[n] = 0
          if word > 0
            if word < 25
              let use = 1
            end
          end
        end
      end
      if use > 0
        let x = skew[n]*1e12
        let points = points + 1
        let sx = sx + x
        let sy = sy + word
        let sxx = sxx + x*x
        let sxy = sxy + x*word
      end
      let n = n + 1
    end

    * Too few unsaturated words plan the ends at the 15 ps step that the
    * specification allows. A broken line then reads far from its plan, and the
    * post script sees the ends straddled by the sweep or not at all.
    let fit[0] = 1/15
    let fit[1] = 12.5
    if points >= 3
      let slope = (points*sxy - sx*sy)/(points*sxx - sx*sx)
      if slope > 0
        let fit[0] = slope
        let fit[1] = (sy - slope*sx)/points
      end
    end
    let slope = fit[0]
    let intercept = fit[1]
    echo tdc bench: $&points unsaturated words, ones = $&intercept + $&slope per ps

    * plan pass 2
    * Four conversions one step apart straddle each end about the threshold that
    * the fit puts there, which covers a fit that is 1.5 steps out. The slow
    * corner's fit was 0.9 steps out at the high end.
    let low = (0.5 - fit[1])/fit[0]
    let high = (24.5 - fit[1])/fit[0]
    let pitch = spacing/fit[0]
    let k = 0
    while k < ends
      let skew[k] = (low + (k - (ends - 1)/2)*pitch)*1p
      let skew[k + ends] = (high + (k - (ends - 1)/2)*pitch)*1p
      let dither[k] = 0
      let dither[k + ends] = 0
      let swapped[k] = 0
      let swapped[k + ends] = 0
      let k = k + 1
    end
    let count[0] = 2*ends
    echo tdc bench: ends planned near $&low ps and $&high ps
  end
  let pass = pass + 1
end
.endc
.end
