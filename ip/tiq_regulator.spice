.subckt tiq_regulator VIN VDDL VSS VREF IBIAS EN FB FBIN VREG CLR

* ENABLE INPUT
xclrn CLR EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two 5 V gates only
xclrp CLR EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a symmetric edge

* ENABLE LATCH
* ON is at VIN while enabled, OFF is its complement. The pull-downs are gated from VDDL
* levels, so they are sized against the latch PMOS at fs, -40 C, VIN 5.5 V, VDDL 1.62 V.
xlatp1 ON OFF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, loses to the pull-downs
xlatp2 OFF ON VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xlatp1
xlatn1 ON CLR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ flips the latch at fs, -40 C, VIN 5.5 V, VDDL 1.62 V
xlatn2 OFF EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as xlatn1
* A trickle from the bias mirror holds ON low when VDDL is absent and EN and CLR are both low.
xlatweak ON IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/40 of the bias diode, about 0.1 uA

* BIAS AND TAIL
xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a low Vdsat in the tail copies
xtailon IBIAS ON TAILG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current
xtailoff TAILG OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the tail while disabled
* Six copies of the bias diode give a 30 uA tail. The tail is switched at its gate to keep
* its drain headroom, which is only 0.13 V at fs and -40 C (still above twice its Vdsat).
* The tail is 30 uA rather than 20 uA for the input pair's gm, which sets how much the loop
* conductance at the crossover outweighs a comparator's negative conductance on VREG.
xtail1 TAIL TAILG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the bias diode
xtail2 TAIL TAILG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the bias diode
xtail3 TAIL TAILG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the bias diode
xtail4 TAIL TAILG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the bias diode
xtail5 TAIL TAILG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the bias diode
xtail6 TAIL TAILG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the bias diode

* OTA
xinfb MIRROR FBIN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion, lowest Vgs for the tail headroom
xinref GATE VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xinfb
xmirror1 MIRROR MIRROR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide, so its Vsg stays near the pass device's and the pair's drains see alike Vds
xmirror2 GATE MIRROR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xmirror1

* PASS DEVICE
xpass VREG GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide, so 150 uA more needs only 0.24 V on the gate
xgateup GATE ON VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps GATE on VIN through a 10 us VIN ramp
* VREG is clamped to VSS while disabled, so that charge coupled through the pass device while
* VIN ramps up does not lift it.
xvregoff VREG OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only has to sink the coupled charge

* COMPENSATION
* GATE, nulling resistor, MIM, MIM, VIN. The branch is tied to VIN and not to VREG, so
* that above the loop's bandwidth GATE follows VIN through 70 kohm and the pass device's
* source-gate voltage holds while VIN ripples. Tied to VREG as a Miller branch, it held
* GATE to VREG instead, and VIN then reached VREG at -23 dB near 2 MHz. The loop keeps its
* shape: VREG's reservoir sets the dominant pole, the OTA's gain above the zero is gm times
* the nulling resistor, and the MIMs give the OTA its DC gain. Each MIM's bottom plate
* (second terminal, metal 3) is on its node nearer VIN, so none lands on GATE, where
* every femtofarad moves the gate pole. Two equal MIMs in series share VIN - GATE, which
* reaches 5.5 V if VREG is held low. COMPM has no other DC path, so two pseudo-resistors
* (back-to-back PMOS, far above the MIM impedance at the loop crossover) hold it halfway
* between COMPR and VIN.
* Nulling resistor, 11 units of 12.3 um in series, 70 kohm, zero placed under the
* light-load crossover
xnull1 GATE rn1 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit of the resistor rows
xnull2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xnull3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xnull4 rn3 rn4 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xnull5 rn4 rn5 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xnull6 rn5 rn6 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xnull7 rn6 rn7 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xnull8 rn7 rn8 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xnull9 rn8 rn9 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xnull10 rn9 rn10 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xnull11 rn10 COMPR VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
* Each MIM is four 30 um squares, the generator's largest, 7.2 pF, 3.6 pF in series
xcompr1 COMPR COMPM sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ square of the GATE-side MIM
xcompr2 COMPR COMPM sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ square of the GATE-side MIM
xcompr3 COMPR COMPM sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ square of the GATE-side MIM
xcompr4 COMPR COMPM sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ square of the GATE-side MIM
xcompv1 COMPM VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ square of the VIN-side MIM
xcompv2 COMPM VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ square of the VIN-side MIM
xcompv3 COMPM VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ square of the VIN-side MIM
xcompv4 COMPM VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ square of the VIN-side MIM
xhold1 COMPM HOLDV HOLDV HOLDV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, leakage only
xhold2 VIN HOLDV HOLDV HOLDV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, leakage only
xhold3 COMPM HOLDG HOLDG HOLDG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, leakage only
xhold4 COMPR HOLDG HOLDG HOLDG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, leakage only

* FEEDBACK
* VREG = FB + k Vbe, with k = Ra / (Ra + Rb) = 19 / 24. The diode is the kit's NPN with base
* and collector joined, because its Vbe moves only 6 mV between process corners, where an
* lvt PMOS diode moves 84 mV (ss) and 122 mV (sf) and would take VREG past 1.98 V at -40 C.
* Vbe falls about 1.57 mV/K, so k scales it to the -1.24 mV/K that balances the drift of T1
* against T7, and k Vbe alone then makes up the 0.6 V at 27 C, so FB has no resistor to VSS.
* Ra, Rb, Rc and the preload are units of one size, so VREG depends on the unit count of Ra
* and Rb only.
* Ra, 19 units, 120 kohm, 5 uA
xra1 VREG ra1 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit of the resistor rows
xra2 ra1 ra2 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra3 ra2 ra3 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra4 ra3 ra4 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra5 ra4 ra5 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra6 ra5 ra6 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra7 ra6 ra7 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra8 ra7 ra8 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra9 ra8 ra9 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra10 ra9 ra10 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra11 ra10 ra11 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra12 ra11 ra12 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra13 ra12 ra13 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra14 ra13 ra14 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra15 ra14 ra15 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra16 ra15 ra16 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra17 ra16 ra17 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra18 ra17 ra18 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xra19 ra18 FB VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xslope VREG VREG SLOPE VSS sky130_fd_pr__npn_05v5_W1p00L1p00 $ smallest NPN, 4.7 uA at 27 C
* Rb, 5 units, 31.6 kohm, sets k
xrb1 FB rb1 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrb4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrb5 rb4 SLOPE VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
* Rc, 17 units, 108 kohm, diode bias
xrc1 SLOPE rc1 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc2 rc1 rc2 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc3 rc2 rc3 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc4 rc3 rc4 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc5 rc4 rc5 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc6 rc5 rc6 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc7 rc6 rc7 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc8 rc7 rc8 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc9 rc8 rc9 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc10 rc9 rc10 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc11 rc10 rc11 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc12 rc11 rc12 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc13 rc12 rc13 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc14 rc13 rc14 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc15 rc14 rc15 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc16 rc15 rc16 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xrc17 rc16 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
* The poly resistors' capacitance to the substrate and the input gate, behind the 28 kohm of
* the network, make FB lag VREG by 3 deg at 7 MHz and 40 deg at 20 MHz (ss), which costs
* 6 deg of margin next to T7. The MIM across Ra keeps FB within 3 deg of VREG up to 20 MHz.
* Its bottom plate goes on VREG, where the reservoir holds it.
xff1 FB VREG sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ half of 2.0 pF, about 40 times the parasitic at FB
xff2 FB VREG sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ same as xff1

* PRELOAD
* A standing 32 uA keeps the pass device out of deep weak inversion with the bank idle.
* Without it the Miller capacitor had to be larger for the light-load margin, and the gate
* then slewed too slowly for a full-range SENSE step.
xpre1 VREG rp1 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit, 9 in all, 57 kohm
xpre2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xpre3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xpre4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xpre5 rp4 rp5 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xpre6 rp5 rp6 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xpre7 rp6 rp7 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xpre8 rp7 rp8 VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit
xpre9 rp8 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=12.3 $ unit

* RESERVOIR
* 236 pF of thin-oxide gate holds VREG while the loop answers a bank current step. Ten
* fingers of 50 um each keep the extracted netlist short, and the channel, 10 um long,
* still charges in well under a nanosecond.
xres1 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48 $ 39 pF
xres2 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48 $ 39 pF
xres3 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48 $ 39 pF
xres4 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48 $ 39 pF
xres5 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48 $ 39 pF
xres6 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48 $ 39 pF
.ends tiq_regulator
