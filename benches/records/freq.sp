evlogq model, frequency at one temperature and supply: en at 1 us, 25 us of oscillation
.include conditions.spice
.include params.spice
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 1u 0 1.01u {vdd})
ren ens en 1k
iamp 0 iamp dc 10u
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
save i(vli) i(vlq)
tran $&tstep 25u 0 $&tstep
write freq.raw i(vli) i(vlq)
.endc
.end
