* barley-pipe converter core: the analog blocks, and the core with its sequencer

* The receiver of the external clock and the driver of the core's clock line. The current DAC's
* reference runs take their clock through it too, as its edges set the switched capacitor's charge.
* The line carries about 47 fF (40 fF of wire and the comparators' and the DAC's inverters).
* Against 3/6 um, 1.5/3 um draws 31.2 against 36.7 uW at tt, and its edges are 216 ps rising
* and 136 ps falling against 110 and 77 ps (10 to 90 %; supply meters on a sine run, tt).
* The slower edges lowered the residue-path gain by 1.8 % at ff_hot through the current DAC's
* phase generator and switched capacitor, so resizing this buffer moves every trim code.
.subckt clock_buffer clk clk_int vdd vss
xck1n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck1p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2n clk_int clk_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck2p clk_int clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt adc_analog vinp vinn vref clk clk_int track rst_top en1 up1_5 up1_4 up1_3 up1_2 up1_1 up1_0
+ dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 pre_b dac_en steer en2 rst2 up2_5 up2_4 up2_3 up2_2 up2_1 up2_0
+ dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 cmp1 cmp2 vdd vss

* clock buffer
xclock clk clk_int vdd vss clock_buffer

* reference decoupling, 40 pF
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2

* stage 1
xbootp vinp track gatep vdd vss bootstrap
xbootn vinn track gaten vdd vss bootstrap
xcdac1 vinp vinn gatep gaten top1p top1n vref track rst_top up1_5 up1_4 up1_3 up1_2 up1_1 up1_0
+ dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 vdd vss cdac1
xcmp1 top1p top1n clk_int en1 cmp1 cmp1_b vdd vss comparator

* residue amplifier and its bias
xamp top1p top1n top2p top2n tail pre_b steer vdd vss residue_amp
xdac clk_int cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 dac_en tail vdd vss current_dac

* stage 2
xcdac2 top2p top2n vref rst2 up2_5 up2_4 up2_3 up2_2 up2_1 up2_0 dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 vdd vss cdac2
xcmp2 top2p top2n clk_int en2 cmp2 cmp2_b vdd vss comparator

* wire loads between blocks, estimated until drawn
cwclk clk_int vss 40f
cwgatep gatep vss 10f
cwgaten gaten vss 10f
cwtop1p top1p vss 20f
cwtop1n top1n vss 20f
cwtop2p top2p vss 10f
cwtop2n top2n vss 10f
cwtail tail vss 15f
cwcmp1 cmp1 vss 5f
cwcmp1b cmp1_b vss 5f
cwcmp2 cmp2 vss 5f
cwcmp2b cmp2_b vss 5f
.ends

.subckt adc_core vinp vinn vref clk rst_n cal_en cal_init5 cal_init4 cal_init3 cal_init2 cal_init1 cal_init0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 vdd vss

xanalog vinp vinn vref clk clk_int track rst_top en1 up1_5 up1_4 up1_3 up1_2 up1_1 up1_0
+ dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 pre_b dac_en steer en2 rst2 up2_5 up2_4 up2_3 up2_2 up2_1 up2_0
+ dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 cmp1 cmp2 vdd vss adc_analog

* Sequencer. The logic runs in Verilator inside d_cosim. Its flip-flop delay
* is the cosim delay, and the bridges give its outputs 100 ps edges.
abridge_in [clk_int rst_n cmp1 cmp2 cal_en cal_init5 cal_init4 cal_init3 cal_init2 cal_init1 cal_init0]
+ [d_clk d_rst_n d_cmp1 d_cmp2 d_cal_en d_init5 d_init4 d_init3 d_init2 d_init1 d_init0] sequencer_in
asequencer [d_clk d_rst_n d_cmp1 d_cmp2 d_cal_en d_init5 d_init4 d_init3 d_init2 d_init1 d_init0]
+ [d_track d_rst_top d_en1 d_pre_b d_dac_en d_steer d_en2 d_rst2
+ d_up1_5 d_up1_4 d_up1_3 d_up1_2 d_up1_1 d_up1_0 d_dn1_5 d_dn1_4 d_dn1_3 d_dn1_2 d_dn1_1 d_dn1_0
+ d_up2_5 d_up2_4 d_up2_3 d_up2_2 d_up2_1 d_up2_0 d_dn2_5 d_dn2_4 d_dn2_3 d_dn2_2 d_dn2_1 d_dn2_0
+ d_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0] sequencer
abridge_out [d_track d_rst_top d_en1 d_pre_b d_dac_en d_steer d_en2 d_rst2
+ d_up1_5 d_up1_4 d_up1_3 d_up1_2 d_up1_1 d_up1_0 d_dn1_5 d_dn1_4 d_dn1_3 d_dn1_2 d_dn1_1 d_dn1_0
+ d_up2_5 d_up2_4 d_up2_3 d_up2_2 d_up2_1 d_up2_0 d_dn2_5 d_dn2_4 d_dn2_3 d_dn2_2 d_dn2_1 d_dn2_0
+ d_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0]
+ [track rst_top en1 pre_b dac_en steer en2 rst2
+ up1_5 up1_4 up1_3 up1_2 up1_1 up1_0 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
+ up2_5 up2_4 up2_3 up2_2 up2_1 up2_0 dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0
+ valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0] sequencer_out
.model sequencer d_cosim simulation="$ROOT/build/cosim/barley_cosim.so" delay={logic_delay}
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.ends
