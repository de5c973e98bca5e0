* rolid_binary: one sub-DAC's binary cells b0..b4 of 1, 1, 2, 4, 8 I_u (sg13_hv NMOS, vdd).
*
* Port k is sel bit 16 + k of the sub-DAC: gp0/gn0 b0 (1 I_u), gp1/gn1 b1 (1 I_u, the spare
* that balances the zero), gp2/gn2 b2 (2), gp3/gn3 b3 (4), gp4/gn4 b4 (8).
* Every cell is built from the unary cells' unit devices, so the weights ratio by finger count:
*   source   n unit fingers of 5u/4u (gate vbn): same L, same finger, same current density as a
*            unary source, so the binary weights track the unary ones at every corner.
*   cascode  n cascode fingers of 2u/0.5u (gate vbc): same density as the unary cascode and
*            the bias reference, so the source drain nodes sit at the same voltage.
*   switches 1.25u per I_u at L 0.45u (the unary switch is 20u for 16 I_u): same density, so
*            the tail node sits where a unary tail does and the switch margin is the same.
* Nodes: x{k} source drain, t{k} tail. Bodies at vss.
.subckt rolid_binary outp outn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vbn vbc vss

* b0: 1 unit
xs0 x0 vbn vss vss sg13_hv_nmos w=5u l=4u ng=1
xc0 t0 vbc x0 vss sg13_hv_nmos w=2u l=0.5u ng=1
xp0 outp gp0 t0 vss sg13_hv_nmos w=1.25u l=0.45u ng=1
xn0 outn gn0 t0 vss sg13_hv_nmos w=1.25u l=0.45u ng=1
* b1 (spare): 1 unit
xs1 x1 vbn vss vss sg13_hv_nmos w=5u l=4u ng=1
xc1 t1 vbc x1 vss sg13_hv_nmos w=2u l=0.5u ng=1
xp1 outp gp1 t1 vss sg13_hv_nmos w=1.25u l=0.45u ng=1
xn1 outn gn1 t1 vss sg13_hv_nmos w=1.25u l=0.45u ng=1
* b2: 2 units
xs2 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc2 t2 vbc x2 vss sg13_hv_nmos w=4u l=0.5u ng=2
xp2 outp gp2 t2 vss sg13_hv_nmos w=2.5u l=0.45u ng=1
xn2 outn gn2 t2 vss sg13_hv_nmos w=2.5u l=0.45u ng=1
* b3: 4 units
xs3 x3 vbn vss vss sg13_hv_nmos w=20u l=4u ng=4
xc3 t3 vbc x3 vss sg13_hv_nmos w=8u l=0.5u ng=4
xp3 outp gp3 t3 vss sg13_hv_nmos w=5u l=0.45u ng=1
xn3 outn gn3 t3 vss sg13_hv_nmos w=5u l=0.45u ng=1
* b4: 8 units
xs4 x4 vbn vss vss sg13_hv_nmos w=40u l=4u ng=8
xc4 t4 vbc x4 vss sg13_hv_nmos w=16u l=0.5u ng=8
xp4 outp gp4 t4 vss sg13_hv_nmos w=10u l=0.45u ng=1
xn4 outn gn4 t4 vss sg13_hv_nmos w=10u l=0.45u ng=1

* wire load estimate, goes when the block is drawn: short output buses over five cells and
* the two bias lines
cwp outp vss 20f
cwn outn vss 20f
cwbn vbn vss 15f
cwbc vbc vss 15f

.ends rolid_binary
