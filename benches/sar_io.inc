* tislew_sar_io: the search logic in d_cosim behind kit buffers
* a vvp path that does not open is only a warning in ngspice: a deck using this harness
* checks that DONE rises
* ngspice lowercases the path in a model line, so vvp is a lowercase name in the run folder:
* the deck links the .vvp there (shell ln) before its first analysis, when d_cosim opens it
.subckt tislew_sar_io VDDL VSS CLK RSTN CMP T4 T3 T2 T1 T0 SRCH OPEN DONE vlogic={vddl}
+ vvp="tislew_sar.vvp"

* input buffers
xbclk  clk_b  CLK  VDDL VSS sg13g2_buf_1
xbrst  rstn_b RSTN VDDL VSS sg13g2_buf_1
xbcmp  cmp_b  CMP  VDDL VSS sg13g2_buf_1

* bridges: 100 ps after the real buffer, 300 ps clock-to-output, 200 ps edges
ain [clk_b rstn_b cmp_b] [d_clk d_rstn d_cmp] sar_in_bridge
.model sar_in_bridge adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=100p fall_delay=100p

* the logic, in the rtl's port order
asar [d_clk d_rstn d_cmp] [d_t4 d_t3 d_t2 d_t1 d_t0 d_srch d_open d_done] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=[{vvp}]
+ delay=300p

aout [d_t4 d_t3 d_t2 d_t1 d_t0 d_srch d_open d_done] [t4_i t3_i t2_i t1_i t0_i srch_i open_i done_i] sar_out_bridge
.model sar_out_bridge dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=200p t_fall=200p

* output buffers
xbt4   T4   t4_i   VDDL VSS sg13g2_buf_1
xbt3   T3   t3_i   VDDL VSS sg13g2_buf_1
xbt2   T2   t2_i   VDDL VSS sg13g2_buf_1
xbt1   T1   t1_i   VDDL VSS sg13g2_buf_1
xbt0   T0   t0_i   VDDL VSS sg13g2_buf_1
xbsrch SRCH srch_i VDDL VSS sg13g2_buf_1
xbopen OPEN open_i VDDL VSS sg13g2_buf_1
xbdone DONE done_i VDDL VSS sg13g2_buf_1

.ends tislew_sar_io
