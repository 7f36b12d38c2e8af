* ============================================================================
* logic_cosim.spice : piatem_logic in d_cosim with bridges
* ============================================================================

* ----------------------------------------------------------------------------
* Compiled logic image
* ----------------------------------------------------------------------------
* sim_args is resolved from the ngspice working directory, so the bench
* compiles piatem_logic.vvp there before it starts ngspice.
.model piatem_logic_image d_cosim simulation="ivlng" sim_args=["piatem_logic.vvp"]
+ delay=10p queue_size=256

* ----------------------------------------------------------------------------
* Bridges
* ----------------------------------------------------------------------------
* clk and rst_n use one threshold because a 0 -> X -> 1 input counts as two
* edges in the logic simulator.
.model logic_edge_in  adc_bridge in_low={vdd/2}   in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model logic_level_in adc_bridge in_low={vdd/3}   in_high={2*vdd/3}
+ rise_delay=10p fall_delay=10p
.model logic_out      dac_bridge out_low=0        out_high={vdd}
+ out_undef={vdd/2} t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
alogic_edge  [clk_pin rst_n] [d_clk d_rst_n] logic_edge_in
alogic_level [en yd14 yd13 yd12 yd11 yd10 yd9 yd8
+ yd7 yd6 yd5 yd4 yd3 yd2 yd1 yd0
+ yb14 yb13 yb12 yb11 yb10 yb9 yb8 yb7
+ yb6 yb5 yb4 yb3 yb2 yb1 yb0 ya14
+ ya13 ya12 ya11 ya10 ya9 ya8 ya7 ya6
+ ya5 ya4 ya3 ya2 ya1 ya0
+ ]
+ [d_en d_yd14 d_yd13 d_yd12 d_yd11 d_yd10 d_yd9 d_yd8
+ d_yd7 d_yd6 d_yd5 d_yd4 d_yd3 d_yd2 d_yd1 d_yd0
+ d_yb14 d_yb13 d_yb12 d_yb11 d_yb10 d_yb9 d_yb8 d_yb7
+ d_yb6 d_yb5 d_yb4 d_yb3 d_yb2 d_yb1 d_yb0 d_ya14
+ d_ya13 d_ya12 d_ya11 d_ya10 d_ya9 d_ya8 d_ya7 d_ya6
+ d_ya5 d_ya4 d_ya3 d_ya2 d_ya1 d_ya0
+ ] logic_level_in

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
alogic [d_yd14 d_yd13 d_yd12 d_yd11 d_yd10 d_yd9 d_yd8 d_yd7
+ d_yd6 d_yd5 d_yd4 d_yd3 d_yd2 d_yd1 d_yd0 d_yb14
+ d_yb13 d_yb12 d_yb11 d_yb10 d_yb9 d_yb8 d_yb7 d_yb6
+ d_yb5 d_yb4 d_yb3 d_yb2 d_yb1 d_yb0 d_ya14 d_ya13
+ d_ya12 d_ya11 d_ya10 d_ya9 d_ya8 d_ya7 d_ya6 d_ya5
+ d_ya4 d_ya3 d_ya2 d_ya1 d_ya0 d_en d_rst_n d_clk
+ ]
+ [d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 d_done d_gclk d_hold_d d_hold_r
+ d_cal d_dsp_rst_n d_den d_aen
+ ] piatem_logic_image

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* The bridges are ideal, so a bench that joins the core drives the core's
* controls (logic_aen and the like) through an inverter pair of kit devices
* and loads every input node with one gate.
alogic_out [d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 d_done d_gclk d_hold_d d_hold_r
+ d_cal d_dsp_rst_n d_den d_aen
+ ]
+ [code11 code10 code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 done logic_gclk logic_hold_d logic_hold_r
+ logic_cal dsp_rst_n den logic_aen
+ ] logic_out
