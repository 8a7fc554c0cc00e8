* tislew_bias: B1, beta-multiplier reference with start-up
.subckt tislew_bias VDD VSS VBP VCP VCN VBN

* pmos mirror, 1:1
XMP1 VBN VBP VDD VDD sg13_hv_pmos w=6u l=4u       ; unit pmos
XMP2 VBP VBP VDD VDD sg13_hv_pmos w=6u l=4u       ; unit pmos diode, VBP

* nmos pair, 1:8
XMN1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=4u       ; unit nmos diode, VBN; moderate inversion at 0.5 uA
* MN2 is eight separate units around MN1, not m=8, so that matched units set the ratio.
XMN2a VBP VBN NR VSS sg13_hv_nmos w=2u l=4u       ; K = 8: weak inversion at 62 nA, dVgs ~0.11 V
XMN2b VBP VBN NR VSS sg13_hv_nmos w=2u l=4u
XMN2c VBP VBN NR VSS sg13_hv_nmos w=2u l=4u
XMN2d VBP VBN NR VSS sg13_hv_nmos w=2u l=4u
XMN2e VBP VBN NR VSS sg13_hv_nmos w=2u l=4u
XMN2f VBP VBN NR VSS sg13_hv_nmos w=2u l=4u
XMN2g VBP VBN NR VSS sg13_hv_nmos w=2u l=4u
XMN2h VBP VBN NR VSS sg13_hv_nmos w=2u l=4u
XR NR VSS VSS rppd w=1u l=840u                    ; ~220 kOhm sets I_U = 0.5 uA at tt

* cascode bias, 0.4 uA a branch
XMP3 VCN VBP VDD VDD sg13_hv_pmos w=4.8u l=4u     ; 0.8 unit pmos
XMN3 VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=10u    ; weak diode: VBN + 0.32 V, >= 0.22 V of Vds on a cascoded unit
XMN4 VCP VBN VSS VSS sg13_hv_nmos w=1.6u l=4u     ; 0.8 unit nmos
XMP4 VCP VCP VDD VDD sg13_hv_pmos w=1.2u l=10u    ; weak diode: VBP - 0.36 V, >= 0.2 V of Vsd on a cascoded unit

* start-up
* the capacitor carries S up with the supply ramp while the core is off, and MS1 then forces
* current through MP2 and MN1. MS3 empties S once VBN rises, so nothing flows after the start;
* a core that collapses with VDD held up restarts only after VDD falls.
XC S VDD cap_cmim w=10u l=10u                     ; ~150 fF, top plate at S: beats MS3's leakage up to 100 ms ramps
XMS3 S VBN VSS VSS sg13_hv_nmos w=4u l=2u         ; ~2 uA once VBN is up, empties S in ~2 us
XMS1 VBP S VBN VSS sg13_hv_nmos w=1u l=1u         ; injector: ~1 uA peak on a 1 us ramp, ~9 nA on 100 us

.ends tislew_bias
