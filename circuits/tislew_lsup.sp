* tislew_lsup: up level shifter, 1.2 V logic to the amplifier supply
.subckt tislew_lsup VDDL VDD VSS VBP A Y YB

* complement of A on VDDL
XPI AB A VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u      ; drives one hv gate (~10 fF)
XNI AB A VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* hv pull-downs
XNA YB A  VSS VSS sg13_hv_nmos w=2u l=0.45u         ; 77 uA at 1.08 V of gate, sf and cold, against 1 uA
XNB Y  AB VSS VSS sg13_hv_nmos w=2u l=0.45u

* limiters
* each pull-up carries at most 2 I_U from VBP, so the pull-downs win by bias, not by Vth, at
* every corner and crossing.
XLY SY VBP VDD VDD sg13_hv_pmos w=12u l=4u          ; two units
XLB SB VBP VDD VDD sg13_hv_pmos w=12u l=4u

* cross-coupled pull-ups
XPY Y  YB SY VDD sg13_hv_pmos w=1u l=0.4u           ; switch only, the limiter sets the current
XPB YB Y  SB VDD sg13_hv_pmos w=1u l=0.4u

* power-up at Y = 0
* while VDDL is absent both pull-downs are off. XCPU lifts YB with the VDD ramp, which starves
* XPY, and XNW then holds Y low; without XCPU the latch came up at Y = 1 at ls_sf, deciding on
* sub-threshold currents before XNW conducted.
XCPU VDD YB cap_cmim w=5.8u l=5.8u                  ; ~50 fF, the heaviest YB load
XNW Y  YB VSS VSS sg13_hv_nmos w=1u l=0.45u         ; wins over XPY's sub-threshold current

.ends tislew_lsup
