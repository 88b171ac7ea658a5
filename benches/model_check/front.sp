model fit, input translator and dead-time block driving the output pair
.param drive=3.3

vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp vpp 0 pwl(0 0 10u {vpp})

* input through the kit buffer, rising at 12 us and falling at 14 us
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0)
xtranslator in inh inhb vdd vddl 0 weylift_translator

* VGN1 stays low, which holds for every edge measured here, and PON carries the channel sequencer's input
rvgn1 vgn1 0 1k
xdeadtime inh inhb vgn1 pon gn3 vddl 0 weylift_deadtime
cload_pon pon 0 30f
cwire_pon pon 0 10f
cwire_gn3 gn3 0 20f

* gp6 falls 30 ns after the rising input and returns 3 ns after the falling one, so GN3 rises with OUT high as in the part
vgp6_logic gp6_logic 0 pwl(0 0 12.03u 0 12.045u 1 14.003u 1 14.006u 0)
bgp6 gp6_source 0 v=v(vpp)-drive*v(gp6_logic)
rgp6 gp6_source gp6 1k

xoutpair gp6 gn3 out vpp 0 weylift_outpair
rload out load 2k
cload load 0 20p

.save v(in) v(pon) v(gn3) v(out) v(vpp) v(vddl)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 100n 14.3u 11.9u
wrdata front_wave.txt v(in) v(pon) v(gn3) v(out) v(vpp) v(vddl)
.endc
.end
