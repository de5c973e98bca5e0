* unary_cout: capacitance of one drawn unary array from outp to ac ground, cells half on
* Cells 0..7 steer to outp, 8..15 to outn; both outputs sit at the midscale level (272 I_u of
* both sub-DACs through 25 ohm below vdd). Bias from a reference at the cells' density. A 1 V
* ac source on outp alone gives C = Im(I) / (2 pi f) at 10 and 100 MHz.
* Writes cout.txt (f, I into outp) and cout_dc.txt (outp and outn dc currents) for
* benches/unary_cout.py.

vdd vdd 0 {vdd}

* bias: one cell's source diode-connected at 16 I_u, vbc = vbn + 0.5 V as the bias block makes
iref vdd nref 251u
xref nref nref 0 0 sg13_hv_nmos w=80u l=4u ng=16
ebn vbn 0 nref 0 1
bbc vbc 0 v = v(vbn) + 0.5

vop outp 0 dc {vdd - 0.107} ac 1
von outn 0 dc {vdd - 0.107}

vgp0 gp0 0 {vdd}
vgp1 gp1 0 {vdd}
vgp2 gp2 0 {vdd}
vgp3 gp3 0 {vdd}
vgp4 gp4 0 {vdd}
vgp5 gp5 0 {vdd}
vgp6 gp6 0 {vdd}
vgp7 gp7 0 {vdd}
vgp8 gp8 0 0
vgp9 gp9 0 0
vgp10 gp10 0 0
vgp11 gp11 0 0
vgp12 gp12 0 0
vgp13 gp13 0 0
vgp14 gp14 0 0
vgp15 gp15 0 0
vgn0 gn0 0 0
vgn1 gn1 0 0
vgn2 gn2 0 0
vgn3 gn3 0 0
vgn4 gn4 0 0
vgn5 gn5 0 0
vgn6 gn6 0 0
vgn7 gn7 0 0
vgn8 gn8 0 {vdd}
vgn9 gn9 0 {vdd}
vgn10 gn10 0 {vdd}
vgn11 gn11 0 {vdd}
vgn12 gn12 0 {vdd}
vgn13 gn13 0 {vdd}
vgn14 gn14 0 {vdd}
vgn15 gn15 0 {vdd}

xdut outp outn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 vbn vbc 0 rolid_unary

.control
save i(vop) i(von)
op
let ip = -i(vop)
let in = -i(von)
wrdata cout_dc.txt ip in
ac lin 10 10e6 100e6
let ip = -i(vop)
wrdata cout.txt ip
.endc
.end
