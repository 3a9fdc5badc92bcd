.subckt wires sp sn x1p x1n x2p x2n yp yn ck c cb q1 q1b q2 q2b q3 q3b q4 q4b
+ vbn vbp vcm vndac vpdac rst_int bias_en dout ready VSS
* estimated loads of the routes between blocks, not extracted: a route of about 100 um on Metal2 is
* 10 fF. nets inside the drawn core (firdac) take their capacitance from its extraction.
csp sp VSS 20f
csn sn VSS 20f
cx1p x1p VSS 30f
cx1n x1n VSS 30f
cx2p x2p VSS 25f
cx2n x2n VSS 25f
cyp yp VSS 10f
cyn yn VSS 10f
cck ck VSS 40f
cc c VSS 5f
ccb cb VSS 5f

* tap lines from the core across the compensation cells
cq1 q1 VSS 8f
cq1b q1b VSS 8f
cq2 q2 VSS 8f
cq2b q2b VSS 8f
cq3 q3 VSS 8f
cq3b q3b VSS 8f
cq4 q4 VSS 8f
cq4b q4b VSS 8f

cvbn vbn VSS 60f
cvbp vbp VSS 40f
cvcm vcm VSS 40f
cvndac vndac VSS 25f
cvpdac vpdac VSS 25f
crst rst_int VSS 25f
cbias bias_en VSS 5f
cdout dout VSS 10f
cready ready VSS 5f
.ends wires
