* supply decoupling against the bond-wire resonance of the integrator's package
.subckt lna_decap VDD VSS

* undamped, six 30 um units for 10.9 pF, -j6 ohm at 2.44 GHz, so that the stage's in-band
* return current does not all pass the damping resistor
XC1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* damped, sixteen units for 29 pF, 2.7 times the undamped part, enough that one resistor can hold
* the resonance of the undamped part with the package's 1.25 nH supply loop near a Q of 1
XC7 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC17 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC19 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC20 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC21 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC22 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* damping, twelve 0.5 um strips for 8.4 ohm at tt, 0.79 sqrt(L/C) of that loop. The end contacts
* make most of it, so it spreads from 7.4 to 9.6 ohm over the corners, and the supply impedance
* then peaks at 11.9 to 13.0 ohm near 0.9 GHz, 1.1 to 1.2 times sqrt(L/C)
XR1 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR2 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR3 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR4 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR5 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR6 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR7 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR8 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR9 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR10 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR11 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XR12 VDD DAMP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
.ends lna_decap
