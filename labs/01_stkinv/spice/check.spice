* Lab 1 bench: leakage of the student's cell and of the kit's inv_1 (both
* extracted the same way) in both input states, and the function of the
* extracted cell.  Models are loaded once; all vectors run in this deck.
* The grader fills @...@ and expands "X... PIN=net ... @DUT@" into the
* extracted subcircuit's own port order: @DUT@ and @PEER@ are the cells with
* their R and C parasitics (for the function), @DUTDC@ and @PEERDC@ the same
* devices with no R or C (for the leakage: at fA the parasitic R drops less
* than a pV, but a sub-ohm resistor in series with a supply quantises the
* current ngspice solves to about eps*VDD/R, 3 fA for 0.13 ohm).
.lib @MODELS@ @CORNER@
.include dut.spice
.include peer.spice
.include dutdc.spice
.include peerdc.spice
.temp @TEMP@
* ngspice's default gmin (1e-12 S) sits across every junction and would add
* 1.8 pA per reverse-biased junction at 1.8 V: more than the real leakage.
* The currents are fA: abstol follows; with both, the operating point needs
* more iterations than the default.
.option gmin=1e-18 abstol=1e-18 reltol=1e-4 itl1=1000

* leakage: each cell on supplies of its own, powered one at a time (with fA
* tolerances, plain Newton converges for one powered cell; the more share an
* operating point, the likelier ngspice falls back to stepping, whose answer
* the grader refuses: it reads the notes between the OP lines)
Va a 0 0
Vpd vpwr_d 0 0
Xd A=a VGND=0 VNB=0 VPB=vpwr_d VPWR=vpwr_d Y=yd @DUTDC@
Vpp vpwr_p 0 0
Xp A=a VGND=0 VNB=0 VPB=vpwr_p VPWR=vpwr_p Y=yp @PEERDC@

* function: A toggles every ns into a 5 fF load; each "FUNC OUT PIN=v ... volts"
* line is judged against the lab's function
Vpf vpwr_f 0 0
Vaf af 0 pulse(0 @VDD@ 1n 20p 20p 980p 2n)
Xf A=af VGND=0 VNB=0 VPB=vpwr_f VPWR=vpwr_f Y=yf @DUT@
Cf yf 0 5f

.control
set noaskquit
alter vpd dc=@VDD@
echo "OP dut a0"
op
echo "LEAK dut a0 $&i(vpd)"
alter va dc=@VDD@
echo "OP dut a1"
op
echo "LEAK dut a1 $&i(vpd)"
alter vpd dc=0
alter vpp dc=@VDD@
alter va dc=0
echo "OP peer a0"
op
echo "LEAK peer a0 $&i(vpp)"
alter va dc=@VDD@
echo "OP peer a1"
op
echo "LEAK peer a1 $&i(vpp)"
alter vpp dc=0
echo "OP tran"
alter vpf dc=@VDD@
* the function needs no fA accuracy, and the transient would crawl with it
option abstol=1e-12 reltol=1e-3
tran 2p 4n
meas tran y0 find v(yf) at=0.95n
meas tran y1 find v(yf) at=1.95n
meas tran y2 find v(yf) at=2.95n
meas tran y3 find v(yf) at=3.95n
echo "FUNC Y A=0 $&y0"
echo "FUNC Y A=1 $&y1"
echo "FUNC Y A=0 $&y2"
echo "FUNC Y A=1 $&y3"
* the last line: output without it was cut short (the grader refuses it)
echo "END"
.endc
.end
