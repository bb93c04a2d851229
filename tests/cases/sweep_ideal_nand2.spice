* ward-stack test netlist (tests/test_sweep.py): an ideal stand-in with a nand2's ports, not a cell of the kit.
* With B high, Y follows VPWR - A through 5 kohm (an ideal VCVS and a resistor), so A -> Y is negative unate and the
* output transition grows as 5 kohm x ln 4 x load. RL draws 1.8 V / 1.8 Gohm = 1 nA from VPWR in every state, and CA,
* CB are the inputs' 2 fF.
.subckt sweep_ideal_nand2 A B VGND VNB VPB VPWR Y
CA A VGND 2f
CB B VGND 2f
EY yi VGND VPWR A 1
RY yi Y 5k
RL VPWR VGND 1.8g
.ends
