cedaro idd: supply current, output current included
* The whole circuit at the typical corner's trimmed codes (cedaro_dut.inc);
* a transient from the operating point for 20 us, then the mean of the supply
* current plus the output current over the last 10 us (the output's 10 uA is
* drawn from the output node's own supply, and the row counts it).
.include ../cells/cedaro.spice
.include benches/cedaro_dut.inc
.option klu
.save i(vdd) i(vout) v(xdut.pa) v(xdut.pb) v(xdut.ca) v(xdut.cb)
.tran 50n 20u
.control
run
meas tran isup avg i(vdd) from=10u to=20u
meas tran iout avg i(vout) from=10u to=20u
let e = max(abs(v(xdut.pb)-v(xdut.pa)), abs(v(xdut.cb)-v(xdut.ca)))
let err_mv = vecmax(e)*1e3
let idd = -(isup + iout)*1e6
let io = -iout*1e6
echo "iout_ua = $&io"
echo "loop_err_mv = $&err_mv"
if err_mv < 5
  echo "idd_ua = $&idd"
end
.endc
.end
