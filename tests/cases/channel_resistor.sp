* Known-answer stand-in for channel_line: S21 between 50 ohm ports is 2/3
.subckt channel_line in out gnd
R1 in out 50
.ends channel_line
