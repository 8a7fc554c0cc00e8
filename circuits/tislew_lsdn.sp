* tislew_lsdn: down level shifter for the comparison result, amplifier supply to 1.2 V logic
.subckt tislew_lsdn VDD VDDL VSS VBN INP INN EN ENB Y

* preamp
XN0 NT VBN VSS VSS sg13_hv_nmos w=8u l=4u           ; tail, 4 units
XNS S  EN  NT VSS sg13_hv_nmos w=2u l=0.45u         ; switch on top, so the tail copies VBN
XN1 D1 INP S VSS sg13_hv_nmos w=20u l=2u            ; weak inversion at 1 uA, 1.1 mV of mismatch
XN2 O1 INN S VSS sg13_hv_nmos w=20u l=2u
XP3 D1 D1 VDD VDD sg13_hv_pmos w=4u l=8u            ; mirror load, long for matching and gain
XP4 O1 D1 VDD VDD sg13_hv_pmos w=4u l=8u
* the clamp holds O1 at VDD while EN is low; a clamp to VSS drew 67 uA through XP3 and the pair.
XPD O1 EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u

* common source
XP6 O2 O1 VDD VDD sg13_hv_pmos w=1u l=2u            ; a mirror device's density, so no systematic offset; short for speed
XN7 N7 VBN VSS VSS sg13_hv_nmos w=4u l=4u           ; 2 units
XN7S O2 EN N7 VSS sg13_hv_nmos w=2u l=0.45u
XPD2 O2 EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u       ; O2 high while EN is low, so Y = 0

* shift to VDDL
XP8 O2B O2 VDD VDD sg13_hv_pmos w=1u l=0.4u
XN8 O2B O2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XN9  Y  O2  VSS VSS sg13_hv_nmos w=1u l=0.45u       ; hundreds of uA against the lv pmos's few uA
XN10 YB O2B VSS VSS sg13_hv_nmos w=1u l=0.45u
XP11 Y  YB VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u     ; long and narrow, so the pull-downs win
XP12 YB Y  VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u
XNE  Y  ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u     ; Y low while EN is low, whatever the chain does

.ends tislew_lsdn
