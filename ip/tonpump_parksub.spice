* tonpump_parksub: the park switch's vertical PNP (design review R10); never drawn
* MPARK's p+ drain on VDD in the n-well on VOUT over the substrate. Emitter: the drain; base: the well; collector: VSS.
.subckt tonpump_parksub VDD VOUT VSS
* MPARK's VDD strip between its two 8 um fingers, 8 um x 0.38 um (a = 3.04 pm2, p = 16.76 um)
XQPARK VSS VOUT VDD pnpMPA a=3.04p p=16.76u
.ends tonpump_parksub
