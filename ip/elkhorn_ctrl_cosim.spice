* ----------------------------------------------------------------------------
* elkhorn_ctrl_cosim.spice    control logic as an Icarus co-simulation
* ----------------------------------------------------------------------------
* The digital part runs build/rtl/elkhorn_ctrl.vvp (make rtl) through the
* XSPICE d_cosim model. The deck that includes this file must set .param vdd.
* Inputs switch at half of vdd with no dead band, because an unknown level on
* RST_N would read as a falling edge in the Verilog. Icarus runs only on input
* events, so every output sits at 0 V until the first clock edge.

.subckt elkhorn_ctrl VDD VSS CLK RST_N SET1 SET0 SETTING_ERROR
+ C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0 GAIN_LOW

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
abridge_in [%vd(CLK VSS) %vd(RST_N VSS) %vd(SET1 VSS) %vd(SET0 VSS)]
+ [clk_d rst_n_d set1_d set0_d] ctrl_in

.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* Vector order follows the module's ports, most significant bit first. The
* 0.4 ns output delay stands for the clock-to-output time of a flip-flop.
acosim [clk_d rst_n_d set1_d set0_d]
+ [error_d c5_d c4_d c3_d c2_d c1_d c0_d r4_d r3_d r2_d r1_d r0_d gain_low_d]
+ ctrl_logic

* ngspice lowers the case of sim_args, so the repository path must be in lower
* case. A missing file leaves every output at 0 V with only a message from vvp.
.model ctrl_logic d_cosim simulation="ivlng" delay=0.4n
+ sim_args=["$ROOT/build/rtl/elkhorn_ctrl.vvp"]

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
abridge_out [error_d c5_d c4_d c3_d c2_d c1_d c0_d r4_d r3_d r2_d r1_d r0_d
+  gain_low_d]
+ [%vd(error_l VSS) %vd(c5_l VSS) %vd(c4_l VSS) %vd(c3_l VSS) %vd(c2_l VSS)
+  %vd(c1_l VSS) %vd(c0_l VSS) %vd(r4_l VSS) %vd(r3_l VSS) %vd(r2_l VSS)
+  %vd(r1_l VSS) %vd(r0_l VSS) %vd(gain_low_l VSS)] ctrl_out

.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=0.2n t_fall=0.2n

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* The bridges hold their full level from the first clock edge. Kit buffers
* powered from VDD drive the pins, so no pin rises above the ramping supply.
Xbuf_setting_error  error_l     VSS VSS VDD VDD SETTING_ERROR  sky130_fd_sc_hd__buf_2
Xbuf_c5             c5_l        VSS VSS VDD VDD C5             sky130_fd_sc_hd__buf_2
Xbuf_c4             c4_l        VSS VSS VDD VDD C4             sky130_fd_sc_hd__buf_2
Xbuf_c3             c3_l        VSS VSS VDD VDD C3             sky130_fd_sc_hd__buf_2
Xbuf_c2             c2_l        VSS VSS VDD VDD C2             sky130_fd_sc_hd__buf_2
Xbuf_c1             c1_l        VSS VSS VDD VDD C1             sky130_fd_sc_hd__buf_2
Xbuf_c0             c0_l        VSS VSS VDD VDD C0             sky130_fd_sc_hd__buf_2
Xbuf_r4             r4_l        VSS VSS VDD VDD R4             sky130_fd_sc_hd__buf_2
Xbuf_r3             r3_l        VSS VSS VDD VDD R3             sky130_fd_sc_hd__buf_2
Xbuf_r2             r2_l        VSS VSS VDD VDD R2             sky130_fd_sc_hd__buf_2
Xbuf_r1             r1_l        VSS VSS VDD VDD R1             sky130_fd_sc_hd__buf_2
Xbuf_r0             r0_l        VSS VSS VDD VDD R0             sky130_fd_sc_hd__buf_2
Xbuf_gain_low       gain_low_l  VSS VSS VDD VDD GAIN_LOW       sky130_fd_sc_hd__buf_2

.ends elkhorn_ctrl
