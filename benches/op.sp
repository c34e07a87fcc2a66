* ocobpf op: least Vds - Vdsat over the signal path, Itune placed and at 50 uA
* Written by benches/make_op.py from the cells' device lists; edit that script, not this deck.
.include benches/fixture.inc
vsig vin_src vin_dc 0
ven en 0 {vdd}

.control
save all
op
let rail = v(vdd)
set rail = "$&rail"
alter vrange dc = $rail
set carrier = 2.5e6
.endc
.include benches/place.inc
.control
op
let margin = @n.xdut.xcore.xcf.xmb1.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmb1.nsg13_hv_pmos[vsat] $&margin" > op_placed.txt
let margin = @n.xdut.xcore.xcf.xmb2.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmb2.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xms2.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xms2.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xms4.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xms4.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xms1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xms1.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xms5.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xms5.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xms3.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xms3.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmo3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmo3.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmo4.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmo4.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmp1.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp1.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmp1c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp1c.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmp2.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp2.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmp2c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp2c.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmp3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp3.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmp3c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp3c.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmn1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn1.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmn1c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn1c.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmn2.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn2.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmn2c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn2c.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmn3.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn3.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmn3c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn3c.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmq1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq1.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmq1c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq1c.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmq2.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq2.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmq2c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq2c.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmq3.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq3.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmq3c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq3c.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmr1.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr1.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmr1c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr1c.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmr2.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr2.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmr2c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr2c.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmr3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr3.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xcf.xmr3c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr3c.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xmb1.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xmb1.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xmb2.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xvf.xmb2.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xms2.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xms2.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xms4.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xms4.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xms1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xvf.xms1.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xms5.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xms5.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xms3.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xvf.xms3.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xmo3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xmo3.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xmo4.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xvf.xmo4.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xmp1.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xmp1.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xcore.xvf.xmn1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xvf.xmn1.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xmt.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xmt.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xm1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xm1.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xm2.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xm2.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xm3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xbuf.xm3.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xm4.nsg13_hv_pmos[vsat]
echo "@n.xdut.xbuf.xm4.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xmb1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xmb1.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xmb2.nsg13_hv_pmos[vsat]
echo "@n.xdut.xbuf.xmb2.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xmb3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xbuf.xmb3.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xmb4.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xmb4.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xm5.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xm5.nsg13_hv_nmos[vsat] $&margin" >> op_placed.txt
let margin = @n.xdut.xbuf.xm6.nsg13_hv_pmos[vsat]
echo "@n.xdut.xbuf.xm6.nsg13_hv_pmos[vsat] $&margin" >> op_placed.txt
.endc
.control
alter iitune dc = 50e-6
op
let margin = @n.xdut.xcore.xcf.xmb1.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmb1.nsg13_hv_pmos[vsat] $&margin" > op_imax.txt
let margin = @n.xdut.xcore.xcf.xmb2.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmb2.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xms2.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xms2.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xms4.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xms4.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xms1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xms1.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xms5.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xms5.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xms3.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xms3.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmo3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmo3.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmo4.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmo4.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmp1.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp1.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmp1c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp1c.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmp2.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp2.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmp2c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp2c.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmp3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp3.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmp3c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmp3c.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmn1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn1.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmn1c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn1c.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmn2.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn2.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmn2c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn2c.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmn3.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn3.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmn3c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmn3c.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmq1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq1.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmq1c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq1c.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmq2.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq2.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmq2c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq2c.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmq3.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq3.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmq3c.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xcf.xmq3c.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmr1.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr1.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmr1c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr1c.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmr2.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr2.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmr2c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr2c.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmr3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr3.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xcf.xmr3c.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xcf.xmr3c.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xmb1.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xmb1.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xmb2.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xvf.xmb2.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xms2.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xms2.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xms4.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xms4.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xms1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xvf.xms1.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xms5.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xms5.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xms3.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xvf.xms3.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xmo3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xmo3.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xmo4.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xvf.xmo4.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xmp1.nsg13_hv_pmos[vsat]
echo "@n.xdut.xcore.xvf.xmp1.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xcore.xvf.xmn1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xcore.xvf.xmn1.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xmt.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xmt.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xm1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xm1.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xm2.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xm2.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xm3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xbuf.xm3.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xm4.nsg13_hv_pmos[vsat]
echo "@n.xdut.xbuf.xm4.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xmb1.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xmb1.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xmb2.nsg13_hv_pmos[vsat]
echo "@n.xdut.xbuf.xmb2.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xmb3.nsg13_hv_pmos[vsat]
echo "@n.xdut.xbuf.xmb3.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xmb4.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xmb4.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xm5.nsg13_hv_nmos[vsat]
echo "@n.xdut.xbuf.xm5.nsg13_hv_nmos[vsat] $&margin" >> op_imax.txt
let margin = @n.xdut.xbuf.xm6.nsg13_hv_pmos[vsat]
echo "@n.xdut.xbuf.xm6.nsg13_hv_pmos[vsat] $&margin" >> op_imax.txt
.endc
.control
rusage time
.endc
.end
