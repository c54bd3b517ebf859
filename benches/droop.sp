* efold_th hold droop
vcc vcc 0 {vdd}

* IREF: host bandgap over rppd, ideal mirror
vbg bg 0 1.2
xrref bg bgs 0 rppd w=1u l=46.4u
vsense bgs 0 0
fref vcc iref vsense 1
.nodeset v(iref)=1.06 v(nb)=1.06 v(nbq)=1.06
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

* 4 GHz clock at L1, 25 ps edges through 50 ohm
* hold (thp high) runs from 112.5 ps + k x 250 ps for 125 ps, edge midpoints
xqdiode vcc vcc clkhigh 0 npn13G2 Nx=2
idiode clkhigh 0 1m
vthp clkhigh thpsrc pulse(0.3 0 100p 25p 25p 100p 250p)
vthn clkhigh thnsrc pulse(0 0.3 100p 25p 25p 100p 250p)
rthp thpsrc thp 50
rthn thnsrc thn 50
* comparator masters transparent in hold, as from efold_clk
vcmp clkhigh cmpsrc pulse(0.3 0 100p 25p 25p 100p 250p)
vcmn clkhigh cmnsrc pulse(0 0.3 100p 25p 25p 100p 250p)
rcmp cmpsrc cmp 50
rcmn cmnsrc cmn 50

* DC input, common mode VCC - 1.3 V, 50 ohm per side
vcm cm 0 {vdd-1.3}
vdp sp cm 0
vdn cm sn 0
rsp sp vinp 50
rsn sn vinn 50

.include cells/efold_front.spice
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front

.control
save v(xfront.shp) v(xfront.shn)
* A 1 ps step limit reads the same droop as 0.5 ps (0.0135 LSB at tt, 85 C) in half the CPU.
* Window: the sixth hold phase, from 35 ps after the sampling edge
* (1397.5 ps) to the start of the track edge (1475 ps).
set worst = 0
foreach half -0.2 0 0.2
  alter vdp dc=$half
  alter vdn dc=$half
  tran 0.5p 1.5n 0 1p
  let held = v(xfront.shp) - v(xfront.shn)
  meas tran start find held at=1397.5p
  meas tran high max held from=1397.5p to=1475p
  meas tran low min held from=1397.5p to=1475p
  let change = high - start
  if start - low > change
    let change = start - low
  end
  let change_lsb = change / 0.0375
  if change_lsb > $worst
    set worst = "$&change_lsb"
  end
end
echo "droop_lsb = $worst"
.endc
.end
