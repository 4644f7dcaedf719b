lewleak mirror dc
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0
* the reference has its own supply, so that i(vdd) is the bias overhead alone
vref vref 0 dc {vdd} pwl(0 0 10u {vdd})
iref vref iref dc 1u
xdut vdd vss iref ib_in ib_srv ib_pre lewleak_mirror

* outputs held at one pin voltage, swept below
vpin pin 0 dc {vdd-0.5} pwl(0 0 10u {vdd-0.5})
vmin ib_in pin 0
vmsrv ib_srv pin 0
vmpre ib_pre pin 0

.save v(vdd) i(vdd) i(vmin) i(vmsrv) i(vmpre)

.control
* currents at vdd - 0.5 V
op
let n_in = -i(vmin)*1e6
let n_srv = -i(vmsrv)*1e6
let n_pre = -i(vmpre)*1e6
let n_over = -i(vdd)*1e6
echo "i_in_ua = $&n_in"
echo "i_srv_ua = $&n_srv"
echo "i_pre_ua = $&n_pre"
echo "overhead_ua = $&n_over"

* worst error over the pin sweep
dc vpin 0.35 $&vdd 0.01
let e_in = abs(-i(vmin)/1e-6 - 1)
let e_srv = abs(-i(vmsrv)/1e-6 - 1)
let e_pre = abs(-i(vmpre)/1e-6 - 1)
let err = vecmax(e_in)
if vecmax(e_srv) > err
  let err = vecmax(e_srv)
end
if vecmax(e_pre) > err
  let err = vecmax(e_pre)
end
let error_pct = err*100
echo "error_pct = $&error_pct"

* start-up from a 10 us supply ramp
tran 50n 20u
let s_in = abs(-i(vmin)[length(time)-1]/1e-6 - 1)
let s_srv = abs(-i(vmsrv)[length(time)-1]/1e-6 - 1)
let s_pre = abs(-i(vmpre)[length(time)-1]/1e-6 - 1)
let s_err = s_in
if s_srv > s_err
  let s_err = s_srv
end
if s_pre > s_err
  let s_err = s_pre
end
let startup_error_pct = s_err*100
echo "startup_error_pct = $&startup_error_pct"
.endc
.end
