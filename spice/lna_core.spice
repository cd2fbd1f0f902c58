* amplifier core, the drawn part of the IP
.subckt lna_core VDD VSS RFIN RFOUT VG2B VCAS VBP VTAIL VSINK VBB
xgain VDD VSS RFIN OUT VCAS VBP lna_gain
xfeedback VDD VSS OUT RFIN VG2B VTAIL lna_fb
xbuffer VDD VSS OUT RFOUT VBB VSINK lna_buf
.ends lna_core
