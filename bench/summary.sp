* isle-drive transistor summary: every device at the settled end of a transient
* tools/transistors.py turns the log into doc/transistors.md (make summary)

vdd  vdd 0 {vdd}
* EN up at 50 ns, through 1 kOhm
ven  enx 0 pwl(0 0 50n 0 51n {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 0.225
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u

* a transient, not an operating point, which can fall back silently
.save v(out) v(inpx)
.tran 0.2n 2u
.control
run
* each device at the last instant: Id, gm, gds, Vgs, Vds and vdss (Vdsat)
foreach dev xs1.xmt xs1.xm1 xs1.xm2 xs2.xm7 xs2.xm7c xbias.xmpc xpd.xpc xbias.xmb1 xbias.xmb2a xbias.xmb2b xbias.xmb2c xbias.xmb2d xbias.xmcb xbias.xmpb xbias.xmsp xbias.xmcp xpd.xpi xpd.xpb xphase.xna1 xphase.xna2 xphase.xic1 xphase.xp1 xphase.xp2 xphase.xq1 xphase.xq2 xphase.xd1 xphase.xd3 xphase.xe1 xphase.xe3
  print @n.xdut.{$dev}.nsg13_lv_pmos[ids]
  print @n.xdut.{$dev}.nsg13_lv_pmos[gm]
  print @n.xdut.{$dev}.nsg13_lv_pmos[gds]
  print @n.xdut.{$dev}.nsg13_lv_pmos[vgs]
  print @n.xdut.{$dev}.nsg13_lv_pmos[vds]
  print @n.xdut.{$dev}.nsg13_lv_pmos[vdss]
end
foreach dev xs1.xm3 xs1.xm4 xs2.xm6 xbias.xmc1 xbias.xmn1 xbias.xmn2 xbias.xmcd1 xbias.xmcd2 xbias.xmn3 xbias.xmn4 xbias.xmc3 xbias.xmsn xbias.xmsh xbias.xms xbias.xmcn xpd.xni xpd.xnx xpd.xno xchop.xs1 xchop.xs2 xchop.xs3 xchop.xs4 xchop.xs5 xchop.xs6 xchop.xs7 xchop.xs8 xphase.xna3 xphase.xna4 xphase.xic2 xphase.xp3 xphase.xp4 xphase.xq3 xphase.xq4 xphase.xd2 xphase.xd4 xphase.xe2 xphase.xe4
  print @n.xdut.{$dev}.nsg13_lv_nmos[ids]
  print @n.xdut.{$dev}.nsg13_lv_nmos[gm]
  print @n.xdut.{$dev}.nsg13_lv_nmos[gds]
  print @n.xdut.{$dev}.nsg13_lv_nmos[vgs]
  print @n.xdut.{$dev}.nsg13_lv_nmos[vds]
  print @n.xdut.{$dev}.nsg13_lv_nmos[vdss]
end
.endc
.end
