dual-mode stage of two ideal current sources into a tuned resistive load
* ------------------------------------------------------------------------------
* efficiency.sp    drain efficiency of ideal class-A and auxiliary sources
* ------------------------------------------------------------------------------
* Bmain is the class-A device, biased at half its peak current imax, and
* Baux the auxiliary device with alpha times its transconductance. Baux
* conducts only while the gate is above its threshold, which sets the
* conduction angle theta at full drive (drive = 1). The tank passes the DC
* from vdd and shorts the harmonics, so the drain sees load at f0.
* diorite/study/efficiency.py sets alpha, theta, drive and load, and reads
* the .four tables.

.param alpha=1 theta=3.141592653589793 drive=1 load=100
.param vdd=1 imax=10m f0=1g q=5 twopi=6.283185307179586
.param period={1 / f0}
.param threshold={cos(theta / 2)}

Vdd      vdd    0     {vdd}
Vgate    gate   0     dc 0 sin(0 {drive} {f0} 0 0 90)

* devices
Bmain    load   main  I = 0.5 * imax * (1 + v(gate))
Vmain    main   0     0
Baux     load   aux   I = 0.5 * alpha * imax * max(v(gate) - threshold, 0)
Vaux     aux    0     0

* tuned load
Rload    vdd    load  {load}
Ltank    vdd    load  {load / (q * twopi * f0)}
Ctank    vdd    load  {q / (twopi * f0 * load)}

* The operating point puts the peak current in Ltank, and the tank rings
* that offset away with a time constant of 1.6 periods at q = 5. .four
* reads the last of the two periods kept, because a span of exactly one
* period falls a rounding error short of it. .four takes no parameter, so
* f0 is repeated there.
.tran {period / 1000} {40 * period} {38 * period} {period / 1000}
.four 1g v(load) i(vdd) i(vmain) i(vaux)

.end
