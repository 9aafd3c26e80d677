* level_shift: 1.2 V logic to 2.5 V complementary levels
.subckt level_shift vddd vcc vss in out outb

* input inverter on vddd
xmpi inb in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmni inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* pull-downs and cross-coupled pair
* The pull-downs see only vddd on their gates (1.08 V at the slow corner), so they are
* made wide and the cross-coupled pMOS long and narrow to let them win.
xmn1 x in vss vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmn2 y inb vss vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmp1 x y vcc vcc sg13_hv_pmos w=1u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmp2 y x vcc vcc sg13_hv_pmos w=1u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* weak keepers, about 1 uA
* They give x and y a path to vcc that does not pass through the latch. Without them the
* operating point of the whole macro failed at some corners.
xmkx x vss vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6
xmky y vss vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6

* output inverters
xmpo out x vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmno out x vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmpob outb y vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmnob outb y vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
.ends level_shift
