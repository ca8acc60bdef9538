current_dac reference loop stability from a supply ramp
.include ../cells/current_dac.sp
.include ../cells/residue_amp.sp

* the switched capacitor's MIM halves (xcsc's m) at this corner in fF, and kT/q, read back from these sources
.param csc_units=18
vcsc csc_ff 0 {csc_units*sw_cap_mim_ca*(1+sw_cap_mim_dw*1e6)**2*1e15}
bthermal thermal_volts 0 v=8.617333e-5*(temper+273.15)

* supply ramp, and controls that follow it
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vclk_unit clk_unit 0 pulse(0 1 1n 100p 100p 3.025n 6.25n)
ven_unit en_unit 0 pulse(0 1 82.25n 100p 100p 18.65n 100n)
vpre_unit pre_unit 0 pulse(0 1 85.375n 100p 100p 62.4n 100n)
vsteer_unit steer_unit 0 pulse(0 1 88.5n 100p 100p 12.4n 100n)
vtrack_unit track_unit 0 pulse(0 1 7.25n 100p 100p 37.4n 100n)
bclk clk_src 0 v=v(vdd_src)*v(clk_unit)
ben en_src 0 v=v(vdd_src)*v(en_unit)
bpre pre_src 0 v=v(vdd_src)*v(pre_unit)
bsteer steer_src 0 v=v(vdd_src)*v(steer_unit)
* stage-1 top plates: at vdd while tracking, 0.5 alpha1 = 0.47 V below it after the array's
* initial state, which is where the pair's common source is lowest at low supply
binput input_src 0 v=max(v(vdd_src)-0.47*(1-v(track_unit)),0)
rclk clk_src clk 50
ren en_src en 50
rpre pre_src pre_b 50
rsteer steer_src steer 50
rinp input_src inp 50
rinn input_src inn 50

* code 32
rcode5 vdd code5 50
rcode4 code4 0 50
rcode3 code3 0 50
rcode2 code2 0 50
rcode1 code1 0 50
rcode0 code0 0 50

* DAC ground through a meter, so the window charge is the DAC's own
vground dac_ground 0 0
xdac clk code5 code4 code3 code2 code1 code0 en tail vdd dac_ground current_dac
vtail tail amp_tail 0

* amplifier and the stage-2 arrays on its outputs
xamp inp inn outp outn amp_tail pre_b steer vdd 0 residue_amp
xstage2_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xstage2_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13

.save v(xdac.loop_n) v(xdac.bias) v(xdac.sc_node) i(vground) i(vtail) v(csc_ff) v(thermal_volts)

.control
tran 100p 4.02u
meas tran loop_pp pp v(xdac.loop_n) from=3.02u to=4.02u
meas tran bias_pp pp v(xdac.bias) from=3.02u to=4.02u
meas tran loop_volts avg v(xdac.sc_node) from=3.02u to=4.02u

* The switched capacitor's own 160 MHz ripple on loop_n never reaches the DAC, because
* the PMOS gate's pole filters it. We average loop_n over each clock period to remove it.
let levels = vector(160)
let k = 0
while k < 160
  let start = 3.02e-6 + k*6.25e-9
  let stop = start + 6.25e-9
  meas tran period_avg avg v(xdac.loop_n) from=$&start to=$&stop
  let levels[k] = period_avg
  let k = k + 1
end

* DAC and tail charge in each integration window (14.0 to 16.0) of the last microsecond
let charges = vector(10)
let tail_charges = vector(10)
let k = 0
while k < 10
  let start = 3.0885e-6 + k*100e-9
  let stop = start + 12.5e-9
  meas tran window_q integ i(vground) from=$&start to=$&stop
  meas tran tail_q integ i(vtail) from=$&start to=$&stop
  let charges[k] = window_q
  let tail_charges[k] = tail_q
  let k = k + 1
end

* The design tail at code 32 is 29 f C_sc V(sc_node): the loop's branch carries f C_sc V(sc_node),
* and the DAC copies it (84 + 32)/4 times. C_sc is the MIM halves at this corner plus the 11.5 fF
* that the extraction puts on sc_top. V(sc_node) is taken no lower than (kT/q) ln 16, which a running
* loop of 16:1 current density cannot go under, so a loop that never started reads a ratio near zero.
let ratio = (84 + 32)/4
let clock = 160e6
let csc = (v(csc_ff)[0] + 11.5)*1e-15
let floor_volts = v(thermal_volts)[0]*ln(16)
let law_volts = loop_volts
if law_volts < floor_volts
  let law_volts = floor_volts
end
let design_tail = ratio*clock*csc*law_volts
let tail_current = abs(mean(tail_charges))/12.5e-9

let loop_pp_mv = loop_pp*1e3
let bias_pp_mv = bias_pp*1e3
let ripple_mv = (maximum(levels) - minimum(levels))*1e3
let window_current_ua = abs(mean(charges))/12.5e-9*1e6
let window_spread_pct = (maximum(charges) - minimum(charges))/abs(mean(charges))*100
let tail_ua = tail_current*1e6
let design_ua = design_tail*1e6
let window_ratio = tail_current/design_tail
echo "loop_pp_mv = $&loop_pp_mv"
echo "bias_pp_mv = $&bias_pp_mv"
echo "ripple_mv = $&ripple_mv"
echo "window_current_ua = $&window_current_ua"
echo "window_spread_pct = $&window_spread_pct"
echo "loop_volts = $&loop_volts"
echo "tail_ua = $&tail_ua"
echo "design_ua = $&design_ua"
echo "window_ratio = $&window_ratio"
.endc
.end
