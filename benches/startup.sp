current_dac start-up from a supply ramp
.include ../cells/current_dac.sp

* The held copy runs from a steady supply and finds its own operating point, and its final current is
* the design value. That value must lie within 0.8 to 1.5 times the switched capacitor's design value,
* formed as in the reference_stability bench, or the whole run after the ramp is printed as the
* settling time. A loop that starts in neither copy therefore fails.

* the switched capacitor's MIM halves (xcsc's m) at this corner in fF, and kT/q, read back from these sources
.param csc_units=18
vcsc csc_ff 0 {csc_units*sw_cap_mim_ca*(1+sw_cap_mim_dw*1e6)**2*1e15}
bthermal thermal_volts 0 v=8.617333e-5*(temper+273.15)

* Each copy drives 15k from its supply, which holds the tail near 0.75 V at the largest current
* (76 uA at ff_hot_rchigh). With 25k the tail fell to 0.3 V there and the sinks left saturation.

* ramped copy
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vclk_unit clk_unit 0 pulse(0 1 0 100p 100p 3.025n 6.25n)
bclk clk_src 0 v=v(vdd_src)*v(clk_unit)
rclk clk_src clk 50
rcode vdd code_hi 50
xramped clk code_hi 0 0 0 0 0 code_hi tail vdd 0 current_dac
vmeter tail_src tail 0
rload vdd tail_src 15k

* held copy
vsup_held held_src 0 {vdd}
rsup_held held_src vdd_held 1
vclk_held clk_held_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk_held clk_held_src clk_held 50
rcode_held vdd_held code_held 50
xheld clk_held code_held 0 0 0 0 0 code_held tail_held vdd_held 0 current_dac
vmeter_held tail_held_src tail_held 0
rload_held vdd_held tail_held_src 15k

* both currents through the same 20 ns filter, 1 V per mA
bfilter 0 filtered i=i(vmeter)
rfilter filtered 0 1k
cfilter filtered 0 20p
bfilter_held 0 filtered_held i=i(vmeter_held)
rfilter_held filtered_held 0 1k
cfilter_held filtered_held 0 20p

.save v(filtered) v(filtered_held) v(xheld.sc_node) v(csc_ff) v(thermal_volts)

.control
tran 100p 4u
meas tran design_ma avg v(filtered_held) from=3.5u to=4u
meas tran final_ma avg v(filtered) from=3.9u to=4u
meas tran held_volts avg v(xheld.sc_node) from=3.5u to=4u

* held copy against the switched capacitor at code 33
let clock = 160e6
let csc = (v(csc_ff)[0] + 11.5)*1e-15
let floor_volts = v(thermal_volts)[0]*ln(16)
let law_volts = held_volts
if law_volts < floor_volts
  let law_volts = floor_volts
end
let sc_design_ma = (84 + 33)/4*clock*csc*law_volts*1e3
let held_ratio = design_ma/sc_design_ma

* settling: the last time after the ramp at which the ramped copy is more than 2% off the held one
let last = length(time) - 1
let settle = (time[last] - 1u)*1e9
if held_ratio >= 0.8 & held_ratio <= 1.5
  let error = abs(v(filtered)/design_ma - 1)
  let settle = 0
  let k = last
  while k > 0
    if time[k] < 1u
      break
    end
    if error[k] > 0.02
      let settle = (time[k] - 1u)*1e9
      break
    end
    let k = k - 1
  end
end
let design_ua = design_ma*1e3
let final_ua = final_ma*1e3
let sc_design_ua = sc_design_ma*1e3
echo "settle_ns = $&settle"
echo "final_ua = $&final_ua"
echo "design_ua = $&design_ua"
echo "sc_design_ua = $&sc_design_ua"
echo "held_ratio = $&held_ratio"
.endc
.end
