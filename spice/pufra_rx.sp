* Pufra receiver: core, coil, baseband, bias and the calibration logic
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt pufra_rx VDD VSS RFIN IREF CLK EN DATA DVALID DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CALERR
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* analog blocks
xbias IREF IDAC VBI IDET ITH IINT VDD VSS pufra_bias
xcore RFIN OUTP OUTN VBI IDAC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 Q TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VDD VSS pufra_core
xcoil OUTP OUTN VDD pufra_coil
xdet OUTP OUTN ENV ENVREF IDET RST VDD VSS pufra_det
xint ENV ENVREF INTP INTN RST STROBE CALM ITH IINT VDD VSS pufra_int
xcmp INTP INTN STROBE DEC VDD VSS pufra_cmp

* clock and enable pins
xclkin CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__buf_2
xenin EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__buf_2

* calibration logic in Icarus, one input and one output vector
aindig [ENB DEC CLKB] [en_d dec_d clk_d] pufra_sample
acal [en_d dec_d clk_d] [calm_d calerr_d done_d dvalid_d data_d strobe_d rst_d q_d code5_d code4_d code3_d code2_d code1_d code0_d] pufra_cal_logic
aoutan [calm_d calerr_d done_d dvalid_d data_d strobe_d rst_d q_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [calm_a calerr_a done_a dvalid_a data_a strobe_a rst_a q_a code5_a code4_a code3_a code2_a code1_a code0_a] pufra_drive
.model pufra_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pufra_cal.vvp"]
.model pufra_sample adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model pufra_drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* kit buffer on every logic output
xbcalerr calerr_a VSS VSS VDD VDD CALERR sky130_fd_sc_hd__buf_2
xbdone done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
xbdvalid dvalid_a VSS VSS VDD VDD DVALID sky130_fd_sc_hd__buf_2
xbdata data_a VSS VSS VDD VDD DATA sky130_fd_sc_hd__buf_2
xbstrobe strobe_a VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2
xbcalm calm_a VSS VSS VDD VDD CALM sky130_fd_sc_hd__buf_2
xbrst rst_a VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
xbq q_a VSS VSS VDD VDD Q sky130_fd_sc_hd__buf_2
xbcode5 code5_a VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
xbcode4 code4_a VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xbcode3 code3_a VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xbcode2 code2_a VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xbcode1 code1_a VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xbcode0 code0_a VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
.ends pufra_rx
