* booster: capacitive gate booster for one boosted switch of the integrator.
* IN (logic, active high) -> G: about 2*VDD while IN is high, VSS while IN is low.
* CB (cap_mim_m3_1) is precharged to VDD through MPC while IN is low; while IN is high its
* bottom plate B is driven to VDD and its top plate T (= G through MPS) rises to about 2*VDD.
* Edges: at the slow corner (ss, 0 C, 0.55 V) an LVT nfet at L=0.15 carries only about 60 nA/um at
* Vgs = VDD, at L=0.35 about 360 nA/um (its threshold falls with L there), against about 1 uA/um for
* the LVT pfet; so the nfets here are L=0.35 and the turn-off edge is helped by a pfet:
*   turn-on  IN up:   INB falls (MPS on, MNP off), INN falls, MP6 lifts B, T and G rise together;
*   turn-off IN down: MPD (gate IN) pulls B from VDD to about |Vtp| at once, T and G drop by that
*                     much, which opens the switch; MN6 finishes B; INB = NOR(IN, B) rises only once
*                     B is low, so MNP discharges G alone (T is never drained through MNP).
* Junctions: MPS and MPC sit in one n-well tied to T, the highest node of the cell (T >= VDD
* in operation), so no p+/n-well junction is forward-biased above VDD; MNP's drain (n+ in the
* p-substrate at VSS) is reverse-biased by up to 2*VDD. Largest device voltage 2*VDD = 1.3 V < 1.8 V.
* Leakage: pfets that are off while idle or while boosted are long (MPS, MPC L=1; MP6, MPD L=0.5): an LVT pfet at
* L=0.35 leaks about 1.4 nA/um at tt.
* Parameters: wp0 and lp0 (MP0's W and L), wpd (MPD's W), wn6 and ln6 (MN6's W and L) set how fast the turn-off
* edge is; the defaults are the fast edge. The soma gives S_sh's booster a slow one (cells/soma.spice).
.subckt booster IN G VDD VSS wpd=6 wn6=4 ln6=0.35 wp0=1 lp0=0.35
* --- INN = NOT IN, drives MP6 and MN6 (about 25 fF of gate)
* nfet W=4 L=0.35: its fall starts B's rise; about 1.4 uA at the slow corner
XMN0 INN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet W=wp0 L=lp0 (1 and 0.35 by default): INN's rise only starts MN6, the turn-off edge is MPD's
XMP0 INN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp0} l={lp0} ad={0.29*wp0} as={0.29*wp0} pd={2*(wp0+0.29)} ps={2*(wp0+0.29)}
* --- INB = NOR(IN, B): falls with IN (through MN1), rises only after B has fallen
* series pfets W=1 L=0.5: INB's rise only closes MNP after the switch is open; L=0.5 for leakage
XMP1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 INB B n1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN1 W=2 L=0.35: pulls INB (about 10 fF) down faster than MN0 pulls INN (about 40 fF), so MPS is on before B rises
XMN1 INB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN2 W=0.5 L=0.35: only keeps INB low while B is high (IN is high then too)
XMN2 INB B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- B driver
* MP6 W=12 L=0.5: lifts the 350 fF plate in about 40 ns at slow; L=0.5 keeps its idle leakage near 0.3 nA at tt
XMP6 B INN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MPD W=wpd (6 by default) L=0.5: pfet pull-down gated by IN itself; drops B by the first 0.2..0.3 V in about 15 ns at slow;
* L=0.5 limits its leakage while IN is high
XMPD VSS IN B VDD sky130_fd_pr__pfet_01v8_lvt w={wpd} l=0.5 ad={0.29*wpd} as={0.29*wpd} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
* MN6 W=wn6 L=ln6 (4 and 0.35 by default): takes B the rest of the way to VSS (about 1.4 uA at slow) and holds it there while idle
XMN6 B INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn6} l={ln6} ad={0.29*wn6} as={0.29*wn6} pd={2*(wn6+0.29)} ps={2*(wn6+0.29)}
* --- boost capacitor: 13 x 13 um MIM, about 350 fF: G's load (10 fF gate, 3 fF wire, about 8 fF of
* MPC gate and MNP/MPS drains) and T's parasitics (about 15 fF) take 10 % of it, so G >= 1.8*VDD
* at cap low (-11 %); T on the top plate (c0, low parasitic)
XCB T B sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* --- MPS: T -> G pass pfet, gate INB (0 when on: |Vgs| = 2*VDD), well at T.
* W=1 L=1: at |Vgs| = 2*VDD still carries microamps, so G follows T; L=1 cuts its idle leakage T -> G -> MNP
XMPS G INB T T sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- MPC: precharge pfet VDD -> T, gate G: on while G is at VSS, off while G = T (boosted).
* W=0.5 L=1: only refills G's share of charge (about 70 mV on T) within about 1 us at slow, between spikes;
* small gate on G (it loads the boost); L=1 keeps the leakage back to VDD while boosted near 1 nA at fast; well at T
XMPC T G VDD T sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- MNP: holds G at VSS while IN is low (gate INB = VDD); the switch is already open when it starts.
* W=1 L=0.5: L=0.5 against drain-induced leakage with the drain at 2*VDD while IN is high, and the
* strongest LVT nfet length at slow; takes 20 fF from VDD to VSS in about 50 ns at slow
XMNP G INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- n-well of MPS/MPC, tied to T: junction to the p-substrate, about 3 x 4 um
* (the kit's deep-n-well-to-substrate diode as the estimate for a well junction)
XDNW VSS T sky130_fd_pr__model__parasitic__diode_ps2dn area=12 perim=14
* --- wire loads (0.1 fF/um): T 10 um, B 10 um, G 30 um to the switch
Cw_t T VSS 1f
Cw_b B VSS 1f
Cw_g G VSS 3f
.ends booster
