evlogq model, amplitude settling: en at 1 us, iamp from 10 to 11 uA at 70 us and to 9 uA at 140 us
.include conditions.spice
.include params.spice
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 1u 0 1.01u {vdd})
ren ens en 1k
* iamp: a cascoded reference, its output resistance and the pin's capacitance beside it
iamp 0 iamp pwl(0 10u 70u 10u 70.01u 11u 140u 11u 140.01u 9u)
riamp iamp 0 100meg
ciamp iamp 0 1p
* the band pin at vss: the first band
ndut vdd 0 en 0 iamp ioi ioq evlogq_m
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option reltol=1e-4
.control
set num_threads=1
pre_osdi evlogq.osdi
save i(vli) i(vlq) v(ndut#vkf) v(iamp) v(en) @iamp[current]
tran $&tstep 210u 0 $&tstep
write settle.raw i(vli) i(vlq) v(ndut#vkf) v(iamp) v(en) @iamp[current]
.endc
.end
