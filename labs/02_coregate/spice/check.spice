* Lab 2 bench, one deck per corner and graded cell: the leakage of the
* CoreGate cell (core5_1, LOW) and of the primitive-gates cell (prim5_1,
* HIGH) in all 32 input patterns, with core5_1's current split between its
* two stacked inverters and its CoreGate (the paper's Fig. 4), and the
* function of the graded cell.  Models are loaded once; every pattern runs
* in this deck.  The grader (grader/patterns.tcl) fills @...@ and expands
* "X... PIN=net ... @TAG@" into the subcircuit's own port order:
*   @LOWDC@, @HIGHDC@  both cells as Magic's LVS extraction gives them (the
*       devices with their junction areas, no R or C), for the leakage and
*       the DC function: the hand-in's own cells, or the lab's reference of
*       the partner cell when the hand-in's cannot be simulated;
*   @SPLIT@  LOW once more, its devices gated by B or E (its inverters) on
*       rails of their own, VPWRI VPBI VGNDI VNBI, at the same voltages: the
*       same circuit, its supply current split in two (the report only);
*   @DUT@  the graded cell with its R and C, for the transient.
* A line starting @IFLOW@, @IFHIGH@ or @IFSPLIT@ is kept only when that
* circuit is simulated: the graded cell always; the other cell when an item
* of the graded cell reads the leakage; the split when the report is asked
* for and LOW's devices gated by B or E share no node with the rest.
* Patterns are ABCDE, A the most significant bit: pattern k = 0..31.
.lib @MODELS@ @CORNER@
.include lowdc.spice
.include highdc.spice
.include split.spice
.include dut.spice
.temp @TEMP@
* ngspice's default gmin (1e-12 S) sits across every junction and would add
* VDD x 1 pA per reverse-biased junction: more than the real leakage.  The
* currents are fA: abstol follows; with both, the operating point needs more
* iterations than the default.
.option gmin=1e-18 abstol=1e-18 reltol=1e-4 itl1=1000

* the inputs of the DC points, shared by the cells; 0 or VDD per pattern
Va a 0 0
Vb b 0 0
Vc c 0 0
Vd d 0 0
Ve e 0 0

* each cell on supplies of its own (VPB on VPWR: the supply current is
* I(VPWR) + I(VPB)), powered one at a time: with fA tolerances plain Newton
* converges for one powered cell, and the grader refuses any point ngspice
* reached by gmin or source stepping (it reads the notes between OP lines)
@IFLOW@Vpl vpwr_l 0 0
@IFLOW@Xl A=a B=b C=c D=d E=e VGND=0 VNB=0 VPB=vpwr_l VPWR=vpwr_l Y=yl @LOWDC@
@IFHIGH@Vph vpwr_h 0 0
@IFHIGH@Xh A=a B=b C=c D=d E=e VGND=0 VNB=0 VPB=vpwr_h VPWR=vpwr_h Y=yh @HIGHDC@
@IFSPLIT@Vps vpwr_s 0 0
@IFSPLIT@Vpi vpwr_i 0 0
@IFSPLIT@Xs A=a B=b C=c D=d E=e VGND=0 VNB=0 VPB=vpwr_s VPWR=vpwr_s Y=ys VGNDI=0 VNBI=0 VPBI=vpwr_i VPWRI=vpwr_i @SPLIT@

* the function with parasitics: the inputs count up from 00000 to 11111,
* one pattern per ns (E toggles every ns, A once), 20 ps edges, into a
* 5 fF load; Y is read 0.95 ns into each pattern
Vpf vpwr_f 0 0
Vaf af 0 pulse(0 @VDD@ 16n 20p 20p 15.98n 32n)
Vbf bf 0 pulse(0 @VDD@ 8n 20p 20p 7.98n 16n)
Vcf cf 0 pulse(0 @VDD@ 4n 20p 20p 3.98n 8n)
Vdf df 0 pulse(0 @VDD@ 2n 20p 20p 1.98n 4n)
Vef ef 0 pulse(0 @VDD@ 1n 20p 20p 0.98n 2n)
Xf A=af B=bf C=cf D=df E=ef VGND=0 VNB=0 VPB=vpwr_f VPWR=vpwr_f Y=yf @DUT@
Cf yf 0 5f

* one line each, in amps with ngspice's sign (into the source's + terminal:
* a supply's current is negative; the grader turns it round), after a line
* OP low|high|split ABCDE:
*   LEAK low|high ABCDE <i(VPWR)>    OUT low|high ABCDE <v(Y)>
*   LEAK split ABCDE <i(VPWR) of the rest> <i(VPWRI) of the devices gated by B or E>
* then, after the transient, TRAN <k> <v(Y) at k + 0.95 ns> for k = 0..31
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
@IFLOW@alter vpl dc=@VDD@
@IFLOW@echo "OP low $pa$pb$pc$pd$pe"
@IFLOW@op
@IFLOW@echo "LEAK low $pa$pb$pc$pd$pe $&i(vpl)"
@IFLOW@echo "OUT low $pa$pb$pc$pd$pe $&v(yl)"
@IFLOW@alter vpl dc=0
@IFHIGH@alter vph dc=@VDD@
@IFHIGH@echo "OP high $pa$pb$pc$pd$pe"
@IFHIGH@op
@IFHIGH@echo "LEAK high $pa$pb$pc$pd$pe $&i(vph)"
@IFHIGH@echo "OUT high $pa$pb$pc$pd$pe $&v(yh)"
@IFHIGH@alter vph dc=0
@IFSPLIT@alter vps dc=@VDD@
@IFSPLIT@alter vpi dc=@VDD@
@IFSPLIT@echo "OP split $pa$pb$pc$pd$pe"
@IFSPLIT@op
@IFSPLIT@echo "LEAK split $pa$pb$pc$pd$pe $&i(vps) $&i(vpi)"
@IFSPLIT@alter vps dc=0
@IFSPLIT@alter vpi dc=0
end
end
end
end
end
alter va dc=0
alter vb dc=0
alter vc dc=0
alter vd dc=0
alter ve dc=0
echo "OP tran"
alter vpf dc=@VDD@
* the function needs no fA accuracy, and the transient would crawl with it
option abstol=1e-12 reltol=1e-3
tran 20p 32n
let k = 0
while k < 32
let at = (k + 0.95) * 1e-9
meas tran yk find v(yf) at=$&at
echo "TRAN $&k $&yk"
let k = k + 1
end
* the last line: output without it was cut short (the grader refuses it)
echo "END"
.endc
.end
