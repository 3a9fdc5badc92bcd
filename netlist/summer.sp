.subckt summer x1p x1n x2p x2n yp yn VDD VSS
* r_f1 || r_f2 = 5 kohm keeps the node pole with the preamp input near 0.2 ns
xrf1p x1p yp VSS rppd w={r_f1_w} l={r_f1_l} b=0
xrf1n x1n yn VSS rppd w={r_f1_w} l={r_f1_l} b=0
xrf2p x2p yp VSS rppd w={r_f2_w} l={r_f2_l} b=0
xrf2n x2n yn VSS rppd w={r_f2_w} l={r_f2_l} b=0
.ends summer
