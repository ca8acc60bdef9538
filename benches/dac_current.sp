current_dac tail current at code 32 into the residue amplifier, against 29 f C_sc V(sc_node)
.include ../cells/current_dac.sp
.include ../cells/residue_amp.sp

* the switched capacitor's unit halves (xcsc's m) at this corner, in fF, read back from this source
.param csc_units=18
vcsc csc_ff 0 {csc_units*sw_cap_mim_ca*(1+sw_cap_mim_dw*1e6)**2*1e15}

* supply ramp, and controls that follow it
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 1
vclock_unit clock_unit 0 pulse(0 1 1n 100p 100p 3.025n 6.25n)
venable_unit enable_unit 0 pulse(0 1 82.25n 100p 100p 18.65n 100n)
vprecharge_unit precharge_unit 0 pulse(0 1 85.375n 100p 100p 59.275n 100n)
vsteer_unit steer_unit 0 pulse(0 1 88.5n 100p 100p 12.4n 100n)
vtrack_unit track_unit 0 pulse(0 1 7.25n 100p 100p 37.4n 100n)
bclock clock_src 0 v=v(vdd_src)*v(clock_unit)
benable enable_src 0 v=v(vdd_src)*v(enable_unit)
bprecharge precharge_src 0 v=v(vdd_src)*v(precharge_unit)
bsteer steer_src 0 v=v(vdd_src)*v(steer_unit)
rclock clock_src clk 50
renable enable_src en 50
rprecharge precharge_src pre_b 50
rsteer steer_src steer 50

* stage-1 top plates: at vdd while tracking, 0.43 V below it after the array's initial state
binput input_src 0 v=v(vdd_src)*(1-0.43/{vdd}*(1-v(track_unit)))
rinp input_src inp 50
rinn input_src inn 50

* code 32
rcode5 vdd code5 50
rcode4 code4 0 50
rcode3 code3 0 50
rcode2 code2 0 50
rcode1 code1 0 50
rcode0 code0 0 50

xdac clk code5 code4 code3 code2 code1 code0 en tail vdd 0 current_dac
vmeter tail amp_tail 0
xamp inp inn outp outn amp_tail pre_b steer vdd 0 residue_amp
xstage2_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xstage2_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13

.save i(vmeter) v(xdac.sc_node) v(csc_ff)

.control
tran 100p 4.0021u
* at code 32 the tail is (84 + 32) sink units over four diode units a copy, each copy equal to the loop's mirror
let ratio = (84 + 32)/4
let clock = 160e6
let csc = v(csc_ff)[0]*1e-15

* tail charge in the integration window (14.0 to 16.0) of the last ten conversions
let charges = vector(10)
let k = 0
while k < 10
  let start = 3.0885e-6 + k*100e-9
  let stop = start + 12.5e-9
  meas tran window_q integ i(vmeter) from=$&start to=$&stop
  let charges[k] = window_q
  let k = k + 1
end

* The loop's branch current is the switched capacitor's, f C_sc times the mean of sc_node over
* whole periods. That mean gave the branch current within 1% at tt (schematic). The swing of
* sc_top read 3% high there, because charge injection pulls it below ground after each phase 2.
* On the extracted DAC the tail reads about 50% over this design value, in two factors (tt, with
* meters added inside the extracted loop). The branch carries 1.32 f C_sc V(sc_node), because sc_top
* has 11.5 fF of extracted wiring and about 4 fF of switch junctions and injection beside the 47.6 fF
* of MIM. The sinks carry 33 rather than 29 times the branch, because bias sits 22 mV above its mean
* in the window and the diode units copy only the mean.
meas tran loop_volts avg v(xdac.sc_node) from=3.001u to=4.001u

let current_ua = abs(mean(charges))/12.5e-9*1e6
let loop_mv = loop_volts*1e3
let design_ua = ratio*clock*csc*loop_volts*1e6
let capacitor_ff = csc*1e15
* a loop that never started moves no charge, and fails here rather than dividing by zero
if design_ua < 1
  let error_pct = 100
else
  let error_pct = abs(current_ua/design_ua - 1)*100
end
echo "current_ua = $&current_ua"
echo "design_ua = $&design_ua"
echo "loop_mv = $&loop_mv"
echo "csc_ff = $&capacitor_ff"
echo "error_pct = $&error_pct"
.endc
.end
