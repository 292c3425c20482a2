* ------------------------------------------------------------------------------
* bias_loop_toy.sp    two-pole loop behind the bench's Tian probe
* ------------------------------------------------------------------------------
two-pole toy loop with the bias loop bench's probe and responses
* An inverting transconductance of 2 S into 500 ohm and 1 nF, behind a 1 kohm
* and 0.5 pF low-pass, so the return ratio is 1000 / ((1 + s/p1)(1 + s/p2))
* with p1 = 1 / (2 pi 500 ohm 1 nF) and p2 = 1 / (2 pi 1 kohm 0.5 pF).

.subckt toy
Gdrive   replica_drain 0 filtered 0 2
Rdrive   replica_drain 0 1k
Cdrive   replica_drain 0 1n
Rload    replica_drain_bias 0 1k
Ebuffer  buffered 0 replica_drain_bias 0 1
Rfilter  buffered filtered 1k
Cfilter  filtered 0 0.5p
Vprobe   replica_drain replica_drain_bias dc 0 ac 1
Iprobe   0 replica_drain dc 0 ac 0
.ends toy

Xdut toy

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10G
wrdata lp_voltage.txt v(xdut.replica_drain) i(v.xdut.vprobe)
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 40 1k 10G
wrdata lp_current.txt v(xdut.replica_drain) i(v.xdut.vprobe)
.endc
.end
