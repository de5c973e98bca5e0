* rolid_unary: one sub-DAC's 16 unary cells of 16 I_u (sg13_hv NMOS, vdd domain), as drawn.
*
* Cell i (i = 0..15): cascoded NMOS current source and an NMOS differential switch pair.
*   xs{i}_0..xs{i}_7  source, gate vbn: 8 unit pairs (two 5u/4u fingers round a shared drain),
*          one device each so that each drawn pair has its own mismatch draw. W 80u L 4u a cell:
*          320 um2 at Veff = 2 I/gm = 0.50 V (tt). Sigma of a cell:
*          sqrt((2 x 7 mV/Veff)^2 + 0.5%^2)/sqrt(W L) = 0.16% from Vt and beta; the kit's 3 nm
*          spread of L, drawn once a device, adds 3 nm/4 um/sqrt(8) = 0.03%. Inside the 0.25%
*          design aim (architecture, Budgets, Unary mismatch) at ss_cold (Veff 0.45 V), and
*          sigma(g_A - g_B) about 0.06% against the 0.09% image budget. Veff stays >= 0.45 V at
*          ss_cold and 0.55 V at ff_hot (noise: Veff >= 0.35 V); L 4u keeps channel-length
*          modulation small. The pairs sit common-centroid: one 8 x 4 quadrant mirrored
*          about both axes of the array.
*   xc{i}  cascode, gate vbc, 16 fingers of 2u/0.5u: Veff 0.20..0.31 V over the corners, so
*          vbc = vbn + 0.5 V leaves the source >= 0.17 V and the cascode >= 0.15 V beyond
*          saturation at every corner, under a tail node as low as 1.06 V (ss, vdd 2.25 V);
*          L 0.5u keeps the tail capacitance low; the 16 fingers match the bias reference's
*          cascode finger for finger, so the source drain voltages track.
*   xp{i}, xn{i}  switches, gp{i}/gn{i} from the driver at vdd (on) or vss (off); W 20u L 0.45u
*          (2 fingers of 10u round the output drain): 251 uA at Vgs about 1.2 V with the body
*          effect (source near 1.1 V at ss), so the tail node stays >= 1.06 V at ss; wider would
*          raise the tail little (+40 mV for 30u) for 50% more gate charge on the driver.
*          xp{i} drains to outp (sel bit 1 = current to outp), xn{i} to outn.
* Nodes: x{i} source drain, t{i} tail (cascode drain, switch sources).
* Every device sits on the p-substrate (body vss). sg13_hv: the outputs sit near 2.5 V.
* xdum: the ring of 52 dummy unit pairs round the source array, drain and source at vss, gate
* at vbn like their neighbours.
.subckt rolid_unary outp outn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13
+ gp14 gp15 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 vbn vbc vss

* cell 0
xs0_0 x0 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs0_1 x0 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs0_2 x0 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs0_3 x0 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs0_4 x0 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs0_5 x0 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs0_6 x0 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs0_7 x0 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc0 t0 vbc x0 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp0 outp gp0 t0 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn0 outn gn0 t0 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 1
xs1_0 x1 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs1_1 x1 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs1_2 x1 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs1_3 x1 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs1_4 x1 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs1_5 x1 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs1_6 x1 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs1_7 x1 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc1 t1 vbc x1 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp1 outp gp1 t1 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn1 outn gn1 t1 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 2
xs2_0 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs2_1 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs2_2 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs2_3 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs2_4 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs2_5 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs2_6 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs2_7 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc2 t2 vbc x2 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp2 outp gp2 t2 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn2 outn gn2 t2 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 3
xs3_0 x3 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs3_1 x3 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs3_2 x3 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs3_3 x3 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs3_4 x3 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs3_5 x3 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs3_6 x3 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs3_7 x3 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc3 t3 vbc x3 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp3 outp gp3 t3 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn3 outn gn3 t3 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 4
xs4_0 x4 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs4_1 x4 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs4_2 x4 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs4_3 x4 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs4_4 x4 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs4_5 x4 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs4_6 x4 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs4_7 x4 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc4 t4 vbc x4 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp4 outp gp4 t4 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn4 outn gn4 t4 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 5
xs5_0 x5 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs5_1 x5 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs5_2 x5 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs5_3 x5 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs5_4 x5 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs5_5 x5 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs5_6 x5 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs5_7 x5 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc5 t5 vbc x5 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp5 outp gp5 t5 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn5 outn gn5 t5 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 6
xs6_0 x6 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs6_1 x6 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs6_2 x6 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs6_3 x6 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs6_4 x6 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs6_5 x6 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs6_6 x6 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs6_7 x6 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc6 t6 vbc x6 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp6 outp gp6 t6 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn6 outn gn6 t6 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 7
xs7_0 x7 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs7_1 x7 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs7_2 x7 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs7_3 x7 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs7_4 x7 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs7_5 x7 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs7_6 x7 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs7_7 x7 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc7 t7 vbc x7 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp7 outp gp7 t7 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn7 outn gn7 t7 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 8
xs8_0 x8 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs8_1 x8 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs8_2 x8 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs8_3 x8 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs8_4 x8 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs8_5 x8 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs8_6 x8 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs8_7 x8 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc8 t8 vbc x8 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp8 outp gp8 t8 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn8 outn gn8 t8 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 9
xs9_0 x9 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs9_1 x9 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs9_2 x9 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs9_3 x9 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs9_4 x9 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs9_5 x9 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs9_6 x9 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs9_7 x9 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc9 t9 vbc x9 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp9 outp gp9 t9 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn9 outn gn9 t9 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 10
xs10_0 x10 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs10_1 x10 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs10_2 x10 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs10_3 x10 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs10_4 x10 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs10_5 x10 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs10_6 x10 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs10_7 x10 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc10 t10 vbc x10 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp10 outp gp10 t10 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn10 outn gn10 t10 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 11
xs11_0 x11 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs11_1 x11 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs11_2 x11 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs11_3 x11 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs11_4 x11 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs11_5 x11 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs11_6 x11 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs11_7 x11 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc11 t11 vbc x11 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp11 outp gp11 t11 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn11 outn gn11 t11 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 12
xs12_0 x12 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs12_1 x12 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs12_2 x12 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs12_3 x12 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs12_4 x12 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs12_5 x12 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs12_6 x12 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs12_7 x12 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc12 t12 vbc x12 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp12 outp gp12 t12 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn12 outn gn12 t12 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 13
xs13_0 x13 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs13_1 x13 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs13_2 x13 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs13_3 x13 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs13_4 x13 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs13_5 x13 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs13_6 x13 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs13_7 x13 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc13 t13 vbc x13 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp13 outp gp13 t13 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn13 outn gn13 t13 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 14
xs14_0 x14 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs14_1 x14 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs14_2 x14 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs14_3 x14 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs14_4 x14 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs14_5 x14 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs14_6 x14 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs14_7 x14 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc14 t14 vbc x14 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp14 outp gp14 t14 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn14 outn gn14 t14 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 15
xs15_0 x15 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs15_1 x15 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs15_2 x15 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs15_3 x15 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs15_4 x15 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs15_5 x15 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs15_6 x15 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xs15_7 x15 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc15 t15 vbc x15 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp15 outp gp15 t15 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn15 outn gn15 t15 vss sg13_hv_nmos w=20u l=0.45u ng=2

* dummy ring
xdum vss vbn vss vss sg13_hv_nmos w=10u l=4u ng=2 m=52

.ends rolid_unary
