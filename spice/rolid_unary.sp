* rolid_unary: one sub-DAC's 16 unary cells of 16 I_u (sg13_hv NMOS, vdd domain).
*
* Cell i (i = 0..15): cascoded NMOS current source and an NMOS differential switch pair.
*   xs{i}  source   gate vbn, 16 unit devices as one 16-finger device (unit finger 5u/4u).
*          W 80u L 4u: 320 um2 at Veff = 2 I/gm = 0.50 V (tt). Sigma of a cell:
*          sqrt((2 x 7 mV/Veff)^2 + 0.5%^2)/sqrt(W L) = 0.16% from Vt and beta, and the kit's
*          3 nm spread of L, drawn once a device, adds 3 nm/4 um = 0.075%: 0.17% at tt,
*          0.19% at ss_cold (Veff 0.45 V), inside the 0.25% design aim (architecture, Budgets,
*          Unary mismatch) and giving sigma(g_A - g_B) about 0.06% against the 0.09% image
*          budget. 192 um2 at L 3u (the architecture's 190 um2, which leaves out the L term)
*          measured 0.26% at ss_cold. Veff stays >= 0.45 V at ss_cold and 0.55 V at ff_hot
*          (noise: Veff >= 0.35 V); L 4u keeps channel-length modulation small.
*   xc{i}  cascode  gate vbc, 16 cascode units (finger 2u/0.5u): Veff 0.20..0.31 V over the
*          corners, so vbc = vbn + 0.5 V leaves the source >= 0.17 V and the cascode >= 0.15 V
*          beyond saturation at every corner, under a tail node as low as 1.06 V (ss, vdd
*          2.25 V); L 0.5u (near the hv minimum 0.45u) keeps the tail capacitance low; the 16
*          fingers match the bias reference's cascode finger for finger, so the source drain
*          voltages track.
*   xp{i}, xn{i}  switches, gp{i}/gn{i} from the driver at vdd (on) or vss (off); W 20u L 0.45u
*          (2 fingers of 10u): 251 uA at Vgs about 1.2 V with the body effect (source near
*          1.1 V at ss), so the tail node stays >= 1.06 V at ss; wider would raise the tail
*          little (+40 mV for 30u) for 50% more gate charge on the driver. L at the hv minimum.
*          xp{i} drains to outp (sel bit 1 = current to outp), xn{i} to outn.
* Nodes: x{i} source drain, t{i} tail (cascode drain, switch sources).
* Every device sits on the p-substrate (body vss). sg13_hv: the outputs sit near 2.5 V.
* Dummies (gate, drain, source and body at vss) at the array edges, as the drawn
* common-centroid array needs: xdsl/xdsr the left/right dummy columns of the source matrix
* (16 unit fingers each), xdcl/xdcr the two ends of the cascode row, xdpl/xdpr the two ends of
* the switch row.
.subckt rolid_unary outp outn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13
+ gp14 gp15 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 vbn vbc vss

* cell 0: source (16 units), cascode (16 units), switch to outp, switch to outn
xs0 x0 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc0 t0 vbc x0 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp0 outp gp0 t0 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn0 outn gn0 t0 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 1: as cell 0
xs1 x1 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc1 t1 vbc x1 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp1 outp gp1 t1 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn1 outn gn1 t1 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 2: as cell 0
xs2 x2 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc2 t2 vbc x2 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp2 outp gp2 t2 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn2 outn gn2 t2 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 3: as cell 0
xs3 x3 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc3 t3 vbc x3 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp3 outp gp3 t3 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn3 outn gn3 t3 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 4: as cell 0
xs4 x4 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc4 t4 vbc x4 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp4 outp gp4 t4 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn4 outn gn4 t4 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 5: as cell 0
xs5 x5 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc5 t5 vbc x5 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp5 outp gp5 t5 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn5 outn gn5 t5 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 6: as cell 0
xs6 x6 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc6 t6 vbc x6 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp6 outp gp6 t6 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn6 outn gn6 t6 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 7: as cell 0
xs7 x7 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc7 t7 vbc x7 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp7 outp gp7 t7 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn7 outn gn7 t7 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 8: as cell 0
xs8 x8 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc8 t8 vbc x8 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp8 outp gp8 t8 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn8 outn gn8 t8 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 9: as cell 0
xs9 x9 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc9 t9 vbc x9 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp9 outp gp9 t9 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn9 outn gn9 t9 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 10: as cell 0
xs10 x10 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc10 t10 vbc x10 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp10 outp gp10 t10 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn10 outn gn10 t10 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 11: as cell 0
xs11 x11 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc11 t11 vbc x11 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp11 outp gp11 t11 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn11 outn gn11 t11 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 12: as cell 0
xs12 x12 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc12 t12 vbc x12 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp12 outp gp12 t12 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn12 outn gn12 t12 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 13: as cell 0
xs13 x13 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc13 t13 vbc x13 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp13 outp gp13 t13 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn13 outn gn13 t13 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 14: as cell 0
xs14 x14 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc14 t14 vbc x14 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp14 outp gp14 t14 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn14 outn gn14 t14 vss sg13_hv_nmos w=20u l=0.45u ng=2
* cell 15: as cell 0
xs15 x15 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc15 t15 vbc x15 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp15 outp gp15 t15 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn15 outn gn15 t15 vss sg13_hv_nmos w=20u l=0.45u ng=2

* edge dummies, all terminals at vss
xdsl vss vss vss vss sg13_hv_nmos w=80u l=4u ng=16
xdsr vss vss vss vss sg13_hv_nmos w=80u l=4u ng=16
xdcl vss vss vss vss sg13_hv_nmos w=32u l=0.5u ng=16
xdcr vss vss vss vss sg13_hv_nmos w=32u l=0.5u ng=16
xdpl vss vss vss vss sg13_hv_nmos w=20u l=0.45u ng=2
xdpr vss vss vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* wire load estimate, goes when the block is drawn: output buses over the 16 cells (about
* 300 um each at 0.2 fF/um) and the two bias lines through the array
cwp outp vss 60f
cwn outn vss 60f
cwbn vbn vss 40f
cwbc vbc vss 40f

.ends rolid_unary
