.subckt drosa vdd vss inp out vref ibias clk en trim_en done

xanalog vdd vss inp out vref ibias en_bias cal rst lclk half
+ code0 code1 code2 code3 code4 code5 cmp drosa_analog

* INPUT BUFFERS
xbuf_clk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_1
xbuf_en en vss vss vdd vdd en_buf sky130_fd_sc_hd__buf_1
xbuf_trim trim_en vss vss vdd vdd trim_buf sky130_fd_sc_hd__buf_1
xbuf_cmp cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_1

* CONTROLLER
abridge_in [clk_buf en_buf trim_buf cmp_buf] [d_clk d_en d_trim d_cmp] drosa_to_logic
actrl [d_clk d_en d_trim d_cmp]
+ [d_en_bias d_cal d_rst d_lclk d_half d_done d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ drosa_sar_ctrl
abridge_out [d_en_bias d_cal d_rst d_lclk d_half d_done d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [l_en_bias l_cal l_rst l_lclk l_half l_done l_code5 l_code4 l_code3 l_code2 l_code1 l_code0]
+ drosa_to_analog

* CONTROL LINE DRIVERS
xdrv_en_bias l_en_bias vss vss vdd vdd en_bias sky130_fd_sc_hd__buf_1
xdrv_cal l_cal vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xdrv_rst l_rst vss vss vdd vdd rst sky130_fd_sc_hd__buf_1
xdrv_lclk l_lclk vss vss vdd vdd lclk sky130_fd_sc_hd__buf_1
xdrv_half l_half vss vss vdd vdd half sky130_fd_sc_hd__buf_1
xdrv_done l_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xdrv_code0 l_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xdrv_code1 l_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xdrv_code2 l_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xdrv_code3 l_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xdrv_code4 l_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
xdrv_code5 l_code5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1

* BRIDGES
* The input threshold sits at half the supply, where the kit buffers switch. Delays and
* edges are set to those of a small kit cell instead of the 1 ns defaults.
.model drosa_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model drosa_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p input_load=1f
.model drosa_sar_ctrl d_cosim simulation="$ROOT/build/cosim/sar_ctrl.so"

.ends drosa
