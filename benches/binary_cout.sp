* binary_cout: capacitance of one drawn binary array from outp to ac ground, cells half on
* b4 steers its 8 I_u to outp and b0..b3 theirs to outn, the zero state of a sub-DAC with
* z = 1. Both outputs sit at the midscale level (272 I_u of both sub-DACs through 25 ohm below
* vdd). Bias from a reference at the cells' density. A 1 V ac source on outp alone gives
* C = Im(I) / (2 pi f) at 10 and 100 MHz.
* Writes cout.txt (f, I into outp) and cout_dc.txt (outp and outn dc currents) for
* benches/binary_cout.py.

vdd vdd 0 {vdd}

* bias: a unary cell's source diode-connected at 16 I_u, vbc = vbn + 0.5 V as the bias block makes
iref vdd nref 251u
xref nref nref 0 0 sg13_hv_nmos w=80u l=4u ng=16
ebn vbn 0 nref 0 1
bbc vbc 0 v = v(vbn) + 0.5

vop outp 0 dc {vdd - 0.107} ac 1
von outn 0 dc {vdd - 0.107}

vgp0 gp0 0 0
vgp1 gp1 0 0
vgp2 gp2 0 0
vgp3 gp3 0 0
vgp4 gp4 0 {vdd}
vgn0 gn0 0 {vdd}
vgn1 gn1 0 {vdd}
vgn2 gn2 0 {vdd}
vgn3 gn3 0 {vdd}
vgn4 gn4 0 0

xdut outp outn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vbn vbc 0 rolid_binary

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
