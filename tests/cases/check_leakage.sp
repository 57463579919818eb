Voter leakage operating points
* Run in a folder that holds the kit's .spiceinit and the netlist as
* livote_maj3_x1.spice, with PDK and PDK_ROOT set.
* Each copy has a supply and inputs of its own, so one operating point gives the
* leakage of four input states. VSS is ground, so the printed sources are all
* the sources that deliver power.

.lib cornerMOSlv.lib mos_tt
.include livote_maj3_x1.spice
.temp 25

* A=1 B=0 C=1
Vvdd1 vdd1 0 1.2
Va1 a1 0 1.2
Vb1 b1 0 0
Vc1 c1 0 1.2
X1 y1 a1 b1 c1 vdd1 0 livote_maj3_x1

* A=0 B=0 C=1
Vvdd2 vdd2 0 1.2
Va2 a2 0 0
Vb2 b2 0 0
Vc2 c2 0 1.2
X2 y2 a2 b2 c2 vdd2 0 livote_maj3_x1

* A=1 B=1 C=0
Vvdd3 vdd3 0 1.2
Va3 a3 0 1.2
Vb3 b3 0 1.2
Vc3 c3 0 0
X3 y3 a3 b3 c3 vdd3 0 livote_maj3_x1

* A=0 B=1 C=0
Vvdd4 vdd4 0 1.2
Va4 a4 0 0
Vb4 b4 0 1.2
Vc4 c4 0 0
X4 y4 a4 b4 c4 vdd4 0 livote_maj3_x1

.control
set num_threads=1
op
print v(vdd1) v(a1) v(b1) v(c1) v(y1) i(vvdd1) i(va1) i(vb1) i(vc1)
print v(vdd2) v(a2) v(b2) v(c2) v(y2) i(vvdd2) i(va2) i(vb2) i(vc2)
print v(vdd3) v(a3) v(b3) v(c3) v(y3) i(vvdd3) i(va3) i(vb3) i(vc3)
print v(vdd4) v(a4) v(b4) v(c4) v(y4) i(vvdd4) i(va4) i(vb4) i(vc4)
.endc
.end
