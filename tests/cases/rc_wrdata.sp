RC step response written with wrdata
* 1 kohm into 1 pF (tau 1 ns), 0.7 V step at 0.5 ns with a 20 ps edge

V1 in 0 PWL(0 0 0.5n 0 0.52n 0.7)
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 8n
wrdata rc_wrdata.txt v(in) v(out) i(V1)
quit
.endc

.end
