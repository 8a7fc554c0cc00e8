* tislew: one channel of the source driver
.subckt tislew VDD VSS VDDL IN OUT FB VMID T4 T3 T2 T1 T0 SRCH OPEN CMP
XB VDD VSS VBP VCP VCN VBN tislew_bias
XC VDD VSS IN FB OUT VMID VBP VCP VCN VBN SRCHH SRCHHB OPENH OPENHB
+ T4H T3H T2H T1H T0H T4HB T3HB T2HB T1HB T0HB tislew_core
XU4 VDDL VDD VSS VBP T4   T4H   T4HB   tislew_lsup
XU3 VDDL VDD VSS VBP T3   T3H   T3HB   tislew_lsup
XU2 VDDL VDD VSS VBP T2   T2H   T2HB   tislew_lsup
XU1 VDDL VDD VSS VBP T1   T1H   T1HB   tislew_lsup
XU0 VDDL VDD VSS VBP T0   T0H   T0HB   tislew_lsup
XUS VDDL VDD VSS VBP SRCH SRCHH SRCHHB tislew_lsup
XUO VDDL VDD VSS VBP OPEN OPENH OPENHB tislew_lsup
XD  VDD VDDL VSS VBN OUT VMID SRCHH SRCHHB CMP tislew_lsdn
* estimated wire loads of the channel's long nets (schematic only)
XCW1 VBN VSS cparasitic c=20f
XCW2 VBP VSS cparasitic c=20f
XCW3 VCN VSS cparasitic c=10f
XCW4 VCP VSS cparasitic c=10f
.ends tislew
