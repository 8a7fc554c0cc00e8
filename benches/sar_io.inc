* tislew_sar_io: the search logic (rtl/tislew_sar.sv, compiled for Icarus) in ngspice's d_cosim,
* with its 1.2 V pins made analog through the kit's sg13g2 buffers.
*
*   analog pin -> sg13g2_buf_1 (on VDDL) -> adc_bridge -> d_cosim -> dac_bridge -> sg13g2_buf_1 (on VDDL) -> analog pin
*
* Every analog pin sees a real stdcell gate (inputs) or a real stdcell driver (outputs); the
* XSPICE bridges sit only between d_cosim and those buffers. CMP comes from the down-shifter's
* output (tislew_lsdn Y) and goes through its own buffer here, so the channel wires Y to CMP
* directly; CLK and RSTN get a buffer each for the same reason.
*
* Ports: VDDL VSS CLK RSTN CMP T4 T3 T2 T1 T0 SRCH OPEN DONE
* Parameter: vlogic, the logic supply in volts (default the deck's {vddl}): it sets the
*   adc_bridge thresholds (vlogic/2) and the dac_bridge high level. The buffers themselves run
*   from the VDDL node, so the analog outputs swing 0..V(VDDL) whatever vlogic says.
* Parameter: vvp, the compiled logic (default the search logic itself, make sar). A bench
*   fixture with the same ports in the same order may stand in, e.g. the trim bench's
*   vvp="$ROOT/build/sar/tislew_sar_step.vvp" (make sar-step). A path that does not open is
*   only a warning in ngspice (the outputs then stay at their reset levels): a deck that uses
*   this harness checks that DONE rises.
* CMP rule: CMP = 1 (OUT > VMID in the open phase) clears the bit under trial ("code too high").
* The compiled logic is $ROOT/build/sar/tislew_sar.vvp (make sar) unless vvp names another;
* signoff replaces $ROOT.
*
* Timing of the bridges, set here because XSPICE defaults every one to 1 ns:
*   adc_bridge 100 ps (the buffer in front of it already has its own real delay),
*   d_cosim 300 ps (a flip-flop's clock-to-output in sg13g2 at 1.2 V),
*   dac_bridge edges 200 ps into the output buffers (a stdcell-like slope).

.subckt tislew_sar_io VDDL VSS CLK RSTN CMP T4 T3 T2 T1 T0 SRCH OPEN DONE vlogic={vddl}
+ vvp="$ROOT/build/sar/tislew_sar.vvp"

* input buffers: X A VDD VSS
xbclk  clk_b  CLK  VDDL VSS sg13g2_buf_1
xbrst  rstn_b RSTN VDDL VSS sg13g2_buf_1
xbcmp  cmp_b  CMP  VDDL VSS sg13g2_buf_1

ain [clk_b rstn_b cmp_b] [d_clk d_rstn d_cmp] sar_in_bridge
.model sar_in_bridge adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=100p fall_delay=100p

* the logic: inputs clk rst_n cmp, outputs trim[4:0] (MSB first) srch open done,
* in the RTL's port order
asar [d_clk d_rstn d_cmp] [d_t4 d_t3 d_t2 d_t1 d_t0 d_srch d_open d_done] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=[{vvp}]
+ delay=300p

aout [d_t4 d_t3 d_t2 d_t1 d_t0 d_srch d_open d_done] [t4_i t3_i t2_i t1_i t0_i srch_i open_i done_i] sar_out_bridge
.model sar_out_bridge dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=200p t_fall=200p

* output buffers: X A VDD VSS
xbt4   T4   t4_i   VDDL VSS sg13g2_buf_1
xbt3   T3   t3_i   VDDL VSS sg13g2_buf_1
xbt2   T2   t2_i   VDDL VSS sg13g2_buf_1
xbt1   T1   t1_i   VDDL VSS sg13g2_buf_1
xbt0   T0   t0_i   VDDL VSS sg13g2_buf_1
xbsrch SRCH srch_i VDDL VSS sg13g2_buf_1
xbopen OPEN open_i VDDL VSS sg13g2_buf_1
xbdone DONE done_i VDDL VSS sg13g2_buf_1

.ends tislew_sar_io
