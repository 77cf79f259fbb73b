* tonpump_reservoir: 80 pF of cap_cmim on VOUT
.subckt tonpump_reservoir VOUT VSS
* ten units of 8 pF (the PCell's largest, 73 um square at 1.5 fF/um2): 80 pF
XC0 VOUT VSS cap_cmim w=73.03u l=73.03u
.ends
