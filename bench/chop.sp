* isle-drive chop bench: settling after each CHOP edge, and the edges' kicks
* Two buffers, at INP 0.15 and 0.3 V, share one CHOP; python3 -m measure chop

vdd  vdd 0 {vdd}
* EN up at 50 ns, through 1 kOhm
ven  enx 0 pwl(0 0 50n 0 51n {vdd})
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP up (straight to crossed) at 1.2 us, down at 1.8 us, through 1 kOhm
vchop chopx 0 pwl(0 0 1.2u 0 1.201u {vdd} 1.8u {vdd} 1.801u 0)
xrch chopx chop 0 rppd w=1u l=3.62u b=0
* each buffer from its own source, through 1 kOhm
vinp1 inpx1 0 0.15
xrin1 inpx1 inp1 0 rppd w=1u l=3.62u b=0
vinp2 inpx2 0 0.3
xrin2 inpx2 inp2 0 rppd w=1u l=3.62u b=0
* unity gain: FB tied to OUT at the load
xdut1 vdd 0 en chop inp1 out1 out1 isle_drive
xcl1  out1 0 cap_cmim w=36.5u l=36.5u
xdut2 vdd 0 en chop inp2 out2 out2 isle_drive
xcl2  out2 0 cap_cmim w=36.5u l=36.5u

* the INP sources' currents: each CHOP edge's charge
.save v(chopx) v(inp1) v(out1) v(inp2) v(out2) v(xdut1.ph) v(xdut1.phb) v(vdd) i(vinp1) i(vinp2)
.tran 0.1n 2.4u
.control
run
write chop.raw
.endc
.end
