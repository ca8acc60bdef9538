current_dac steps over all 64 codes at the sequencer's enable timing
.include ../cells/current_dac.sp

* supply ramp, and controls that follow it
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vclk_unit clk_unit 0 pulse(0 1 1n 100p 100p 3.025n 6.25n)
ven_unit en_unit 0 pulse(0 1 82.25n 100p 100p 18.65n 100n)
bclk clk_src 0 v=v(vdd_src)*v(clk_unit)
ben en_src 0 v=v(vdd_src)*v(en_unit)
rclk clk_src clk 50
ren en_src en 50

* Code 0 until 2.951 us, then one code a conversion, changed at phase 8.0 of each.
vcode0_unit code0_unit 0 pulse(0 1 3.051u 100p 100p 99.9n 200n)
vcode1_unit code1_unit 0 pulse(0 1 3.151u 100p 100p 199.9n 400n)
vcode2_unit code2_unit 0 pulse(0 1 3.351u 100p 100p 399.9n 800n)
vcode3_unit code3_unit 0 pulse(0 1 3.751u 100p 100p 799.9n 1.6u)
vcode4_unit code4_unit 0 pulse(0 1 4.551u 100p 100p 1.5999u 3.2u)
vcode5_unit code5_unit 0 pulse(0 1 6.151u 100p 100p 3.1999u 6.4u)
bcode0 code0_src 0 v=v(vdd_src)*v(code0_unit)
bcode1 code1_src 0 v=v(vdd_src)*v(code1_unit)
bcode2 code2_src 0 v=v(vdd_src)*v(code2_unit)
bcode3 code3_src 0 v=v(vdd_src)*v(code3_unit)
bcode4 code4_src 0 v=v(vdd_src)*v(code4_unit)
bcode5 code5_src 0 v=v(vdd_src)*v(code5_unit)
rcode0 code0_src code0 50
rcode1 code1_src code1 50
rcode2 code2_src code2 50
rcode3 code3_src code3 50
rcode4 code4_src code4 50
rcode5 code5_src code5 50

xdac clk code5 code4 code3 code2 code1 code0 en tail vdd 0 current_dac

* amplifier's input pair at the stage-1 top-plate level, drains to the supply through a meter
binput input_src 0 v=v(vdd_src)*0.764
rinput input_src input 50
vmeter vdd drains 0
xpair_p drains input tail 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpair_n drains input tail 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.save i(vmeter)

.control
tran 100p 9.31u

* current in the integration window (14.0 to 16.0) of each code
let currents = vector(64)
let k = 0
while k < 64
  let start = 2.9885e-6 + k*100e-9
  let stop = start + 12.5e-9
  meas tran window_q integ i(vmeter) from=$&start to=$&stop
  let currents[k] = window_q/12.5e-9
  let k = k + 1
end

let largest = 0
let smallest = 1
let k = 0
while k < 63
  let step = currents[k+1]/currents[k] - 1
  if abs(step) > largest
    let largest = abs(step)
  end
  if step < smallest
    let smallest = step
  end
  let k = k + 1
end
let max_step_pct = largest*100
let min_step_pct = smallest*100
let code0_ua = currents[0]*1e6
let code32_ua = currents[32]*1e6
let code63_ua = currents[63]*1e6
let span_ratio = currents[63]/currents[0]
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "code0_ua = $&code0_ua"
echo "code32_ua = $&code32_ua"
echo "code63_ua = $&code63_ua"
echo "span_ratio = $&span_ratio"
.endc
.end
