* Cedaro OTA block bench: open-loop gain, GBW and phase margin, supply current, offset, tail VDS, slew
* The sign-off tool supplies the models, .temp and .param vdd.
.include ../cells/cedaro_ota.spice

.param vcm=0.7          $ VBE-like input common mode
.param vout=1.0         $ output level, near vgp/vgc (vdd - VSG of a pfet_01v8_lvt)
.param cload=3p         $ gate load of the current-source PMOS

* --- open loop: DC loop closed through 1 G / 1 F, so inn follows out - vsh ---
vdd vdd 0 {vdd}
vmeas vdd vdda 0                    $ ammeter: OTA supply current (ibn excluded)
ib vdd ibn dc 0.5u                  $ bias current into ibn
vp inp 0 dc {vcm} ac 1
xota vdda 0 inp inn out ibn ibn cedaro_ota   $ load on the tails' line, as OTA1
cl out 0 {cload}
vsh out fb dc {vout-vcm}            $ sets out = vout at the DC balance
rf fb inn 1g
cf inn 0 1

* --- unity-gain buffer for the slew: 400 mV steps up and down ---
vmeas2 vdd vddb 0
ib2 vdd ibn2 dc 0.5u
vstep inb 0 pulse(0.5 0.9 20u 10n 10n 40u 80u)
xbuf vddb 0 inb outb outb ibn2 ibn2 cedaro_ota   $ out tied to inn
clb outb 0 {cload}

.control
set num_threads=1
set noaskquit
* operating point: supply current, systematic offset, tail VDS
op
let idd_ua = i(vmeas)*1e6
let vos_mv = (v(inn) - v(inp))*1e3
let tail_vds_mv = min(v(xota.sp), v(xota.sn))*1e3
echo "idd_ua = $&idd_ua"
echo "vos_mv = $&vos_mv"
echo "tail_vds_mv = $&tail_vds_mv"

* open-loop AC: gain, GBW, phase margin of the OTA alone driving cload
ac dec 40 1m 100meg
let gdb = vdb(out)
let ph = 180/pi*cph(v(out))
let gain_db = gdb[0]
echo "gain_db = $&gain_db"
let gbw = -1
meas ac gbw when gdb=0 fall=1
let gbw_khz = gbw/1e3
echo "gbw_khz = $&gbw_khz"
let phu = -999
if gbw > 0
  meas ac phu find ph at=gbw
end
let pm_deg = 180 + phu
echo "pm_deg = $&pm_deg"

* input range: DC gain and tail VDS at the input extremes
foreach vin 0.45 0.95
  alter vp dc = $vin
  op
  let tv = min(v(xota.sp), v(xota.sn))*1e3
  echo "tail_vds_mv_at_$vin = $&tv"
  ac lin 1 1m 1m
  let g0 = mean(vdb(out))
  echo "gain_db_at_$vin = $&g0"
end
alter vp dc = 0.48
op
let tv = min(v(xota.sp), v(xota.sn))*1e3
echo "tail_vds_mv_at_0.48 = $&tv"

* slew of the unity-gain buffer, 20-80 % of the 400 mV steps
tran 20n 80u
let tr1 = -1
let tr2 = -1
let tf1 = -1
let tf2 = -1
meas tran tr1 when v(outb)=0.58 rise=1
meas tran tr2 when v(outb)=0.82 rise=1
meas tran tf1 when v(outb)=0.82 fall=1
meas tran tf2 when v(outb)=0.58 fall=1
let slew_up_vus = -1
let slew_dn_vus = -1
if tr1 > 0
  if tr2 > tr1
    let slew_up_vus = 0.24/(tr2 - tr1)/1e6
  end
end
if tf1 > 0
  if tf2 > tf1
    let slew_dn_vus = 0.24/(tf2 - tf1)/1e6
  end
end
let slew_vus = slew_up_vus
if slew_dn_vus < slew_up_vus
  let slew_vus = slew_dn_vus
end
echo "slew_up_vus = $&slew_up_vus"
echo "slew_dn_vus = $&slew_dn_vus"
echo "slew_vus = $&slew_vus"
.endc
.end
