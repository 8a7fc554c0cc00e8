* tislew_core: B2, B3 and B4, the drawn block
.include tislew_input.sp
.include tislew_boost.sp
.include tislew_output.sp

.subckt tislew_core VDD VSS IN FB OUT VMID VBP VCP VCN VBN SRCH SRCHB OPEN OPENB
+ T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B
XIN VDD VSS IN FB VMID BN BPR BPF GP GN HP HN VBP VCP VCN VBN SRCH SRCHB OPEN OPENB
+ T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B tislew_input
XBO VDD VSS IN OUT BN BPR BPF VBP VBN SRCH SRCHB tislew_boost
XOU VDD VSS GP GN OUT VBP VBN HP HN tislew_output
.ends tislew_core
