current_dac start-up from a supply ramp
.include ../cells/current_dac.sp

* The held copy runs from a steady supply with its loop forced to the operating point by .ic.
* Its final current is the design value, so a ramped copy stuck at zero current cannot pass.

* ramped copy
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vclk_unit clk_unit 0 pulse(0 1 0 100p 100p 3.025n 6.25n)
bclk clk_src 0 v=v(vdd_src)*v(clk_unit)
rclk clk_src clk 50
rcode vdd code_hi 50
xramped clk code_hi 0 0 0 0 0 code_hi tail vdd 0 current_dac
vmeter tail_src tail 0
rload vdd tail_src 25k

* held copy
vsup_held held_src 0 {vdd}
rsup_held held_src vdd_held 1
vclk_held clk_held_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk_held clk_held_src clk_held 50
rcode_held vdd_held code_held 50
xheld clk_held code_held 0 0 0 0 0 code_held tail_held vdd_held 0 current_dac
vmeter_held tail_held_src tail_held 0
rload_held vdd_held tail_held_src 25k
.ic v(xheld.loop_n)=0.654 v(xheld.loop_p)={vdd-1.106} v(xheld.sc_node)=0.148 v(xheld.bias)=0.842

* both currents through the same 20 ns filter, 1 V per mA
bfilter 0 filtered i=i(vmeter)
rfilter filtered 0 1k
cfilter filtered 0 20p
bfilter_held 0 filtered_held i=i(vmeter_held)
rfilter_held filtered_held 0 1k
cfilter_held filtered_held 0 20p

.control
tran 100p 4u
meas tran design_ma avg v(filtered_held) from=3.5u to=4u
meas tran final_ma avg v(filtered) from=3.9u to=4u
let error = abs(v(filtered)/design_ma - 1)
let settle = 0
let k = length(time) - 1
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
let design_ua = design_ma*1e3
let final_ua = final_ma*1e3
echo "settle_ns = $&settle"
echo "final_ua = $&final_ua"
echo "design_ua = $&design_ua"
.endc
.end
