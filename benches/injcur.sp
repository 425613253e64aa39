* injcur: LECTO injector currents, bias lines and code-edge kicks (one lecto_bias, four lecto_inj)
* Part 1, operating points of injector XI1 (A held at 0.8 V): PED alone, PED with C0, C1, C2 one
* at a time, all off; a tail on VBP, eight comparator units on VBN, VBC, the bias's own supply.
* Part 2, two transients from operating points: C2 of injector XI4 rises, then falls, with 1 ns
* edges; its A rests on 70 fF fed by 1 Gohm from 0.8 V. Four injectors' units hang on VBI.
*   vbi_kick_uv: peak |VBI - VBI before the edge| after either edge
*   a_kick_mv: peak |V_A - V_A before the edge| within 20 ns of either edge (the code current
*   moves A by under 0.06 mV in that time)
* Mismatch: the same deck with the kit's tt_mm section and .option seed=N.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lecto_bias.spice
.include ../cells/lecto_inj.spice
.option gmin=1e-15 abstol=1e-15

V1 VDD 0 {vdd}
* the bias draws its supply through VMB, so its own current can be read
VMB VDD vddb 0
* reference: 100 nA sunk from the IREF pin to VSS, read in VMI
VMI IREF IRS 0
IREF IRS 0 100n
XB IREF VBP VBN VBC VBI vddb 0 lecto_bias

* injector under test: A held at 0.8 V, its current read in VA
XI1 A PED C0 C1 C2 VBI VDD 0 lecto_inj
VA A 0 0.8
VPED PED 0 {vdd}
VC0 C0 0 0
VC1 C1 0 0
VC2 C2 0 0

* three more channels' injectors on VBI (pedestal on, codes 0), A held at 0.8 V
XI2 A2 VDD 0 0 0 VBI VDD 0 lecto_inj
VA2 A2 0 0.8
XI3 A3 VDD 0 0 0 VBI VDD 0 lecto_inj
VA3 A3 0 0.8
* the kicked channel: A on 70 fF, fed by 1 Gohm from 0.8 V; C2 steps at 5 us (rise, then fall)
XI4 AK VDD 0 0 C2K VBI VDD 0 lecto_inj
CAK AK 0 70f
RAK AK AK0 1G
VAK AK0 0 0.8
VC2K C2K 0 pwl(0 0 5u 0 5.001u {vdd})

* one differentiator tail on VBP, drain held at VDD - 0.6 V
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VT TAIL 0 {vdd-0.6}
* eight comparator units on VBN (the cell's unit, nfet_01v8 W=1 L=20), drains held at 0.3 V
XMC1 CMP VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 CMP VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3 CMP VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4 CMP VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC5 CMP VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC6 CMP VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC7 CMP VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC8 CMP VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VC CMP 0 0.3

.save v(VDD) v(VBI) v(VBC) v(AK) i(VA) i(VT) i(VC) i(VMB) i(VMI)

.control
set num_threads=1
* PED alone (the deck's start state); tail, comparator units, VBC and supply here
op
let vhi = v(vdd)
let ia = -i(va)*1e12
set s_ped = "$&ia"
let ibias_na = i(vt)*1e9
let ip_pa = -i(vc)*1e12
let vbc = v(vbc)
let ibias_tot_na = (i(vmb) - i(vmi))*1e9
set s_ibias = "$&ibias_na"
set s_ip = "$&ip_pa"
set s_vbc = "$&vbc"
set s_itot = "$&ibias_tot_na"
set s_vhi = "$&vhi"
* PED and C0
alter vc0 dc = $s_vhi
op
let ia = -i(va)*1e12
set s_c0 = "$&ia"
* PED and C1
alter vc0 dc = 0
alter vc1 dc = $s_vhi
op
let ia = -i(va)*1e12
set s_c1 = "$&ia"
* PED and C2
alter vc1 dc = 0
alter vc2 dc = $s_vhi
op
let ia = -i(va)*1e12
set s_c2 = "$&ia"
* all off
alter vc2 dc = 0
alter vped dc = 0
op
let ia = -i(va)*1e12
set s_off = "$&ia"
* back to PED alone for the transients; each edge starts from its own operating point
alter vped dc = $s_vhi
* C2 of the kicked channel rises at 5 us
alter @vc2k[pwl] = [ 0 0 5u 0 5.001u $s_vhi ]
tran 5n 25u
let w = time ge 5u
let k_r = vecmax(abs(v(vbi) - v(vbi)[0]) * w)
let w = (time ge 5u) * (time le 5.02u)
let j_r = vecmax(abs(v(ak) - v(ak)[0]) * w)
set s_kr = "$&k_r"
set s_jr = "$&j_r"
* C2 of the kicked channel falls at 5 us
alter @vc2k[pwl] = [ 0 $s_vhi 5u $s_vhi 5.001u 0 ]
tran 5n 25u
let w = time ge 5u
let k_f = vecmax(abs(v(vbi) - v(vbi)[0]) * w)
let w = (time ge 5u) * (time le 5.02u)
let j_f = vecmax(abs(v(ak) - v(ak)[0]) * w)
let k_r = $s_kr
let j_r = $s_jr
let vbi_kick_uv = 1e6*(k_r*(k_r ge k_f) + k_f*(k_r lt k_f))
let a_kick_mv = 1e3*(j_r*(j_r ge j_f) + j_f*(j_r lt j_f))
* currents at A, in pA: pedestal and each code's added current
let ped_pa = $s_ped
let c1_pa = $s_c0 - $s_ped
let c2_pa = $s_c1 - $s_ped
let c4_pa = $s_c2 - $s_ped
let off_pa = $s_off
let e1 = abs(ped_pa/100 - 1)
let e2 = abs(c1_pa/50 - 1)
let e3 = abs(c2_pa/100 - 1)
let e4 = abs(c4_pa/200 - 1)
let ea = e1*(e1 ge e2) + e2*(e1 lt e2)
let eb = e3*(e3 ge e4) + e4*(e3 lt e4)
let err_pct = 100*(ea*(ea ge eb) + eb*(ea lt eb))
let ibias_na = $s_ibias
let ip_pa = $s_ip
let vbc = $s_vbc
let ibias_tot_na = $s_itot
echo "ped_pa = $&ped_pa"
echo "c1_pa = $&c1_pa"
echo "c2_pa = $&c2_pa"
echo "c4_pa = $&c4_pa"
echo "err_pct = $&err_pct"
echo "off_pa = $&off_pa"
echo "ibias_na = $&ibias_na"
echo "ip_pa = $&ip_pa"
echo "vbc = $&vbc"
echo "ibias_tot_na = $&ibias_tot_na"
echo "vbi_kick_uv = $&vbi_kick_uv"
echo "a_kick_mv = $&a_kick_mv"
.endc
.end
