* ---------------------------------------------------------------------------------------------
* bias.spice: reference current to the PB, NB and NS lines
* ---------------------------------------------------------------------------------------------
* IBIAS: the bench sinks 10 nA from this pin. PB: gate line of pfet_01v8_lvt sources
* (unit W=4 L=2 carries 10 nA). NB: gate line of nfet_01v8_lvt sinks (unit W=4 L=2 carries 10 nA).
* NS: gate line of S_sh's booster sink alone (boostsh: nfet_01v8_lvt L=0.5, W=2 carries 10 nA);
* its own diode, so that the sink's switching never kicks NB, which the OTA's tails share.
* Budget (plan, Blocks and ports): <= 30 nA including the 10 nA reference; this draws 30 nA.
.subckt bias IBIAS PB NB NS VDD VSS
* ---- PB: the reference diode ---------------------------------------------------------------------
* PB unit diode W=4 L=2: L=2 for low DIBL (mirror ratios within a few % at Vds 0.1 V);
* W=4 puts |Vgs| near 0.45 V at 10 nA at slow (0.55 V): 0.1 V of headroom for the sources
XMP0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.4 squares of res_high_po (about 0.5 kOhm) from IBIAS to PB, the one joint the two pins need
XRPB IBIAS PB VSS sky130_fd_pr__res_high_po_0p35 l=0.5
* ---- NB and NS branches: one PB unit each --------------------------------------------------------
* NB: one PB unit into one NB unit diode (10 nA), same L for the same DIBL
XMP1 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
* NS: one PB unit into a diode W=2 L=0.5, the L of the sink it feeds (boostsh)
XMP2 NS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 NS NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- wire loads: PB and NB to every block, about 300 um each; NS to boostsh, about 100 um --------
Cw_pb PB VSS 30f
Cw_nb NB VSS 30f
Cw_ns NS VSS 10f
.ends bias
