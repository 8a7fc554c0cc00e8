* tislew_core: B2 + B3 + B4 of the tislew channel, wired; the block that is drawn.
* B2 tislew_input (pairs, folded cascode, trim DAC, loop-opening TGs), B3 tislew_boost
* (time-difference boost onto the BN/BP lines), B4 tislew_output (class-AB output, Miller).
* Ports: VDD VSS IN FB OUT VMID VBP VCP VCN VBN SRCH SRCHB OPEN OPENB T4..T0 T4B..T0B
.include tislew_input.sp
.include tislew_boost.sp
.include tislew_output.sp

.subckt tislew_core VDD VSS IN FB OUT VMID VBP VCP VCN VBN SRCH SRCHB OPEN OPENB
+ T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B
XIN VDD VSS IN FB VMID BN BPR BPF GP GN VBP VCP VCN VBN SRCH SRCHB OPEN OPENB
+ T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B tislew_input
XBO VDD VSS IN OUT BN BPR BPF VBP VBN SRCH SRCHB tislew_boost
XOU VDD VSS GP GN OUT VBP VBN tislew_output
.ends tislew_core
