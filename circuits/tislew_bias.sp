* tislew_bias: B1, beta-multiplier reference with start-up
.subckt tislew_bias VDD VSS VBP VCP VCN VBN

* ---- PMOS mirror of the core: unit PMOS, 1:1 ----
XMP1 VBN VBP VDD VDD sg13_hv_pmos w=6u l=4u       ; unit PMOS (contract size): feeds MN1 with I_U
XMP2 VBP VBP VDD VDD sg13_hv_pmos w=6u l=4u       ; unit PMOS diode: VBP itself, so VBP sources I_U into any unit PMOS

* ---- NMOS pair of the core: 1 : 8 ----
XMN1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=4u       ; unit NMOS diode (contract size): VBN itself; moderate inversion at 0.5 uA
* MN2: eight separate unit instances (not m=8), drawn around MN1 so that the 1:8 ratio
* is set by matched units; K=8 puts each in weak inversion (62 nA) and gives dVgs ~0.11 V,
* large against the pair's offset.
XMN2a VBP VBN NR VSS sg13_hv_nmos w=2u l=4u       ; 1/8 of MN2 (unit)
XMN2b VBP VBN NR VSS sg13_hv_nmos w=2u l=4u       ; 2/8
XMN2c VBP VBN NR VSS sg13_hv_nmos w=2u l=4u       ; 3/8
XMN2d VBP VBN NR VSS sg13_hv_nmos w=2u l=4u       ; 4/8
XMN2e VBP VBN NR VSS sg13_hv_nmos w=2u l=4u       ; 5/8
XMN2f VBP VBN NR VSS sg13_hv_nmos w=2u l=4u       ; 6/8
XMN2g VBP VBN NR VSS sg13_hv_nmos w=2u l=4u       ; 7/8
XMN2h VBP VBN NR VSS sg13_hv_nmos w=2u l=4u       ; 8/8
* R: ~220 kOhm (840 squares of 260 ohm/sq) sets I_U = 0.5 uA at tt in the unit loads
* (tuned in the block bench); w=1u keeps width error small; drawn as a meander.
XR NR VSS VSS rppd w=1u l=840u

* ---- cascode-bias branches, 0.4 uA each ----
XMP3 VCN VBP VDD VDD sg13_hv_pmos w=4.8u l=4u     ; 0.8 x unit PMOS: 0.4 uA into MN3
XMN3 VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=10u    ; weak diode (W/L 1/20): Vgs ~VBN + 0.32 V at 0.4 uA; cascoded unit NMOS keeps >= 0.22 V Vds at every corner
XMN4 VCP VBN VSS VSS sg13_hv_nmos w=1.6u l=4u     ; 0.8 x unit NMOS: 0.4 uA out of MP4
XMP4 VCP VCP VDD VDD sg13_hv_pmos w=1.2u l=10u    ; weak diode (W/L 0.12): VCP ~VBP - 0.36 V at 0.4 uA; cascoded unit PMOS keeps >= 0.2 V Vsd at every corner

* ---- start-up: armed by the supply ramp, no static current once started ----
* While the core is off (VBN ~0), nothing pulls S down and the MIM capacitor carries S up
* with VDD; MS1 then joins VBP to VBN and forces current through MP2 and MN1, which starts
* the loop. Once VBN rises, MS3 discharges S to VSS and holds it there: MS1 is off
* (Vgs = -VBN) and S has no DC path, so the start-up draws leakage only.
XC S VDD cap_cmim w=10u l=10u                     ; ~150 fF: S follows VDD (MS1's gate and MS3's drain add ~10 fF) until the core starts; its charging current beats MS3's leakage up to 100 ms ramps. Top plate at S, bottom plate (substrate side) at VDD
XMS3 S VBN VSS VSS sg13_hv_nmos w=4u l=2u         ; 4 x unit W/L: sinks ~2 uA once VBN is up and empties S within ~2 us of the start; leaks pA while VBN ~0.15 V in the zero state
XMS1 VBP S VBN VSS sg13_hv_nmos w=1u l=1u         ; injector, W/L 1: ~1 uA peak with a 1 us ramp, ~9 nA with a 100 us ramp (the core's loop gain exceeds 1 at low current, so a small push starts it); limited by the MP2 and MN1 diodes in series; with S at 0 its Vgs is -VBN

.ends tislew_bias
