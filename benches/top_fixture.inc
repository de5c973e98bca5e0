* rolid_top bench fixture
.include spice/rolid_top.sp
.include spice/rolid_core.sp

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vcells vddd vddd_cells 0

* reference current, 8 I_u
Iref vdd iref 125.5u

* clock buffer cell
xclock clk clock_root vddd_cells 0 sg13g2_buf_16

* retime register output stages
xqa0 sa0 qa0 vddd_cells 0 sg13g2_buf_4
xqa1 sa1 qa1 vddd_cells 0 sg13g2_buf_4
xqa2 sa2 qa2 vddd_cells 0 sg13g2_buf_4
xqa3 sa3 qa3 vddd_cells 0 sg13g2_buf_4
xqa4 sa4 qa4 vddd_cells 0 sg13g2_buf_4
xqa5 sa5 qa5 vddd_cells 0 sg13g2_buf_4
xqa6 sa6 qa6 vddd_cells 0 sg13g2_buf_4
xqa7 sa7 qa7 vddd_cells 0 sg13g2_buf_4
xqa8 sa8 qa8 vddd_cells 0 sg13g2_buf_4
xqa9 sa9 qa9 vddd_cells 0 sg13g2_buf_4
xqa10 sa10 qa10 vddd_cells 0 sg13g2_buf_4
xqa11 sa11 qa11 vddd_cells 0 sg13g2_buf_4
xqa12 sa12 qa12 vddd_cells 0 sg13g2_buf_4
xqa13 sa13 qa13 vddd_cells 0 sg13g2_buf_4
xqa14 sa14 qa14 vddd_cells 0 sg13g2_buf_4
xqa15 sa15 qa15 vddd_cells 0 sg13g2_buf_4
xqa16 sa16 qa16 vddd_cells 0 sg13g2_buf_4
xqa17 sa17 qa17 vddd_cells 0 sg13g2_buf_4
xqa18 sa18 qa18 vddd_cells 0 sg13g2_buf_4
xqa19 sa19 qa19 vddd_cells 0 sg13g2_buf_4
xqa20 sa20 qa20 vddd_cells 0 sg13g2_buf_4
xqb0 sb0 qb0 vddd_cells 0 sg13g2_buf_4
xqb1 sb1 qb1 vddd_cells 0 sg13g2_buf_4
xqb2 sb2 qb2 vddd_cells 0 sg13g2_buf_4
xqb3 sb3 qb3 vddd_cells 0 sg13g2_buf_4
xqb4 sb4 qb4 vddd_cells 0 sg13g2_buf_4
xqb5 sb5 qb5 vddd_cells 0 sg13g2_buf_4
xqb6 sb6 qb6 vddd_cells 0 sg13g2_buf_4
xqb7 sb7 qb7 vddd_cells 0 sg13g2_buf_4
xqb8 sb8 qb8 vddd_cells 0 sg13g2_buf_4
xqb9 sb9 qb9 vddd_cells 0 sg13g2_buf_4
xqb10 sb10 qb10 vddd_cells 0 sg13g2_buf_4
xqb11 sb11 qb11 vddd_cells 0 sg13g2_buf_4
xqb12 sb12 qb12 vddd_cells 0 sg13g2_buf_4
xqb13 sb13 qb13 vddd_cells 0 sg13g2_buf_4
xqb14 sb14 qb14 vddd_cells 0 sg13g2_buf_4
xqb15 sb15 qb15 vddd_cells 0 sg13g2_buf_4
xqb16 sb16 qb16 vddd_cells 0 sg13g2_buf_4
xqb17 sb17 qb17 vddd_cells 0 sg13g2_buf_4
xqb18 sb18 qb18 vddd_cells 0 sg13g2_buf_4
xqb19 sb19 qb19 vddd_cells 0 sg13g2_buf_4
xqb20 sb20 qb20 vddd_cells 0 sg13g2_buf_4

xdut outp outn clk
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20
+ iref vdd vddd 0 rolid_top

* A start for the operating point: the clock buffer's state while clk is low. Without it the
* drawn buffer's operating point failed at ss_cold (gmin and source stepping, step bench).
.nodeset v(xdut.ck)=0 v(xdut.xck.a)={vdd} v(xdut.xck.b)=0 v(xdut.xck.k)={vdd}
.nodeset v(xdut.xck.ckb0)={vddd} v(xdut.xck.ckd0)=0 v(xdut.xck.na)={vdd-0.5} v(xdut.xck.pb)={vdd}

* termination and pads
Rlp vdd lp 25
Vmp lp outp 0
Cpp outp 0 0.5p
Rln vdd ln 25
Vmn ln outn 0
Cpn outn 0 0.5p
