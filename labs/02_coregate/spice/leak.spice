* Lab 2 bench: leakage of the extracted CoreGate cell (core5_1) and of the
* extracted primitive-gates cell (prim5_1) in all 32 input patterns, and
* their function at the same operating points.  One deck per corner: the
* models are loaded once and every pattern runs in this deck.
* leak.tcl fills @...@ and expands "X... PIN=net ... @TAG@" into the
* extracted subcircuit's own port order.  The netlists are Magic's LVS
* extraction (grader/magic/extract.tcl, ARLUNE_MODE=lvs): the devices with
* their junction areas and no R or C, as lab 1's leakage bench uses them.
* @CORE@ and @PRIM@ are the two cells as extracted; @SPLIT@ is core5_1 with
* its two stacked inverters (the devices gated by B and E) on rails of their
* own, VPWRI VPBI VGNDI VNBI, at the same voltages: the same circuit, with
* the supply current split between the CoreGate and the inverters.
* @INV@, @O21AI@ and @NAND2@ are the kit's sky130_fd_sc_hd__inv_1, o21ai_1
* and nand2_1, each extracted once from the kit's .mag the same way: the
* third circuit, kit, is Fig. 1(b) built from kit cells (the datasheet
* comparison).
.lib @MODELS@ @CORNER@
.include core.spice
.include prim.spice
.include split.spice
.include kit.spice
.temp @TEMP@
* ngspice's default gmin (1e-12 S) sits across every junction and would add
* VDD x 1 pA per reverse-biased junction: more than the real leakage.  The
* currents are fA: abstol follows; with both, the operating point needs more
* iterations than the default.
.option gmin=1e-18 abstol=1e-18 reltol=1e-4 itl1=1000

* the inputs, shared by the cells; each set to 0 or VDD per pattern
Va a 0 0
Vb b 0 0
Vc c 0 0
Vd d 0 0
Ve e 0 0

* each cell on supplies of its own (VPB on VPWR: the supply current is
* I(VPWR) + I(VPB)), powered one at a time, as in lab 1's bench: with fA
* tolerances plain Newton converges for one powered cell, and leak.tcl
* refuses any point ngspice reached by gmin or source stepping
Vpc vpwr_c 0 0
Xc A=a B=b C=c D=d E=e VGND=0 VNB=0 VPB=vpwr_c VPWR=vpwr_c Y=yc @CORE@
Vpp vpwr_p 0 0
Xp A=a B=b C=c D=d E=e VGND=0 VNB=0 VPB=vpwr_p VPWR=vpwr_p Y=yp @PRIM@
Vps vpwr_s 0 0
Vpi vpwr_i 0 0
Xs A=a B=b C=c D=d E=e VGND=0 VNB=0 VPB=vpwr_s VPWR=vpwr_s Y=ys VGNDI=0 VNBI=0 VPBI=vpwr_i VPWRI=vpwr_i @SPLIT@
* kit: f = a'(b + c') + d'e from kit cells, Fig. 1(b) gate for gate, on its
* own supply: inv_1 on a, c, d; n1 = o21ai_1 = !((A1 + A2) B1) =
* !((b + c') a'); n2 = nand2_1 = !(A B) = !(d' e); y = nand2_1(n1, n2)
Vpk vpwr_k 0 0
Xkia A=a VGND=0 VNB=0 VPB=vpwr_k VPWR=vpwr_k Y=kan @INV@
Xkic A=c VGND=0 VNB=0 VPB=vpwr_k VPWR=vpwr_k Y=kcn @INV@
Xkid A=d VGND=0 VNB=0 VPB=vpwr_k VPWR=vpwr_k Y=kdn @INV@
Xkn1 A1=b A2=kcn B1=kan VGND=0 VNB=0 VPB=vpwr_k VPWR=vpwr_k Y=kn1 @O21AI@
Xkn2 A=kdn B=e VGND=0 VNB=0 VPB=vpwr_k VPWR=vpwr_k Y=kn2 @NAND2@
Xky A=kn1 B=kn2 VGND=0 VNB=0 VPB=vpwr_k VPWR=vpwr_k Y=yk @NAND2@

* per pattern ABCDE (A the first digit), one line each, in amps with
* ngspice's sign (into the source's + terminal: a supply's current is
* negative; leak.tcl turns it round):
*   LEAK core|prim|kit ABCDE <i(VPWR)>     OUT core|prim|kit ABCDE <v(Y)>
*   SPLIT core ABCDE <i(VPWR) of the CoreGate> <i(VPWRI) of the inverters>
* each after a line OP <cell> ABCDE, by which leak.tcl finds stepping notes
.control
set noaskquit
foreach pa 0 1
foreach pb 0 1
foreach pc 0 1
foreach pd 0 1
foreach pe 0 1
alter va dc=$pa*@VDD@
alter vb dc=$pb*@VDD@
alter vc dc=$pc*@VDD@
alter vd dc=$pd*@VDD@
alter ve dc=$pe*@VDD@
alter vpc dc=@VDD@
echo "OP core $pa$pb$pc$pd$pe"
op
echo "LEAK core $pa$pb$pc$pd$pe $&i(vpc)"
echo "OUT core $pa$pb$pc$pd$pe $&v(yc)"
alter vpc dc=0
alter vpp dc=@VDD@
echo "OP prim $pa$pb$pc$pd$pe"
op
echo "LEAK prim $pa$pb$pc$pd$pe $&i(vpp)"
echo "OUT prim $pa$pb$pc$pd$pe $&v(yp)"
alter vpp dc=0
alter vps dc=@VDD@
alter vpi dc=@VDD@
echo "OP split $pa$pb$pc$pd$pe"
op
echo "SPLIT core $pa$pb$pc$pd$pe $&i(vps) $&i(vpi)"
alter vps dc=0
alter vpi dc=0
alter vpk dc=@VDD@
echo "OP kit $pa$pb$pc$pd$pe"
op
echo "LEAK kit $pa$pb$pc$pd$pe $&i(vpk)"
echo "OUT kit $pa$pb$pc$pd$pe $&v(yk)"
alter vpk dc=0
end
end
end
end
end
.endc
.end
