* tonpump_reservoir: the output reservoir, 80 pF of cap_cmim between VOUT and VSS.
* Ten separate units of 8 pF, the kit PCell's largest (73.03 um square at 1.5 fF/um2). With the 20 pF of switch
* gate outside, one pump transfer of Q = (Voc - VOUT) C / N lands on ~100 pF: that sets the ripple (plan, budgets).
* The top plate (PLUS) is on VOUT and the Metal5 bottom plate on VSS, so its parasitic to substrate is shorted.
.subckt tonpump_reservoir VOUT VSS
* 10 x 8 pF = 80 pF: ~28 mV a transfer at the worst case (fast, code 1.5 V) keeps the ripple under 100 mV
XC0 VOUT VSS cap_cmim w=73.03u l=73.03u
XC1 VOUT VSS cap_cmim w=73.03u l=73.03u
XC2 VOUT VSS cap_cmim w=73.03u l=73.03u
XC3 VOUT VSS cap_cmim w=73.03u l=73.03u
XC4 VOUT VSS cap_cmim w=73.03u l=73.03u
XC5 VOUT VSS cap_cmim w=73.03u l=73.03u
XC6 VOUT VSS cap_cmim w=73.03u l=73.03u
XC7 VOUT VSS cap_cmim w=73.03u l=73.03u
XC8 VOUT VSS cap_cmim w=73.03u l=73.03u
XC9 VOUT VSS cap_cmim w=73.03u l=73.03u
.ends tonpump_reservoir
