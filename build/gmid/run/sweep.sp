* gm/ID sweep
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.temp 105
vd d 0 -0.65
vg g 0 0
vb b 0 0
xm d g 0 b sg13_lv_pmos w=10.0u l=2.0u ng=1
.control
dc vg 0 -1.2 -0.005
wrdata out.txt -i(vd)
.endc
.end
