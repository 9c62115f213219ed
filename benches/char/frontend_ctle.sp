CTLE operating point and response, ASAP7 typical
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/ctle.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.temp 25

* BIAS AND INPUT
* The reference is ideal here because only the CTLE is being sized.
Vsupply vdd 0 {vdd}
Ireference vdd ibias 20u
Vidle idle 0 0
Vcommon common 0 {0.75*vdd}
Vin_p drive_p common dc 0 ac 0.5
Vin_n drive_n common dc 0 ac 0.5 180
Rin_p drive_p inp 25
Rin_n drive_n inn 25

* CTLE AND LOAD
* 3 fF stands for the limiter's coupling capacitors in series with its inverter inputs.
Xctle inp inn outp outn ibias idle vdd 0 ctle
Cload_p outp 0 3f
Cload_n outn 0 3f

.control
op
let tail_ua = -i(vsupply) * 1e6
let pair_gm_ms = @n.xctle.ninp[gm] * 1e3
let pair_gm_id = @n.xctle.ninp[gm] / @n.xctle.ninp[ids]
let output_cm_mv = v(outp) * 1e3
let source_mv = v(xctle.sp) * 1e3
echo "tail_ua = $&tail_ua"
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_gm_id = $&pair_gm_id"
echo "output_cm_mv = $&output_cm_mv"
echo "source_mv = $&source_mv"
ac dec 40 10meg 40g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac dc_gain_db find gain at=10meg
meas ac gain_4g_db find gain at=4g
meas ac gain_8g_db find gain at=8g
meas ac gain_16g_db find gain at=16g
.endc
.end
