servo_ota fast-path trip point (DC sweep of vpk against vref = 1.0 V, OTA open loop)
.param ib = {vdd < 2.6 ? 5.5u : (vdd > 2.9 ? 10.9u : 7.8u)}
vdd vdd 0 {vdd}
xmpg pg pg vdd vdd sg13_hv_pmos w=8u l=2u
ipg pg 0 {ib}
xmnc nc nc 0 0 sg13_hv_nmos w=4u l=2u
inc vdd nc {ib}
ven en0 0 0
vref vref 0 1.0
vin inp 0 1.0
x1 vdd 0 en0 inp vref out pg nc servo_ota
cvk out 0 50f
.option rshunt=1e12
.control
dc vin 0.9 1.4 1m
let half = v(vdd)/2
meas dc vtrip when v(x1.nf)=$&half rise=1
let trip_mv = (vtrip - 1.0)*1e3
print trip_mv
.endc
.end
