* model test case: the Verilog-A model's chopper, CHOP up and down
* Three followers of isle_drive_va into 2 pF share one CHOP, up at 1 us and
* down at 2 us: two with the edge's charge (qchop at vout0, dqchop per volt
* of INP) and no offset, at INP = 0.15 and 0.3 V, and one with stage 1's
* random offset vos1 and no charge, at 0.225 V. Round parameters and no
* PB or PC coupling, so each edge's response is linear and settles well
* within its 1 us. The model is compiled into the run folder by
* tests/test_model_fit.py.
.param vos1=1e-3 q=1e-14 dq=-4e-14 vout0=0.225

.control
pre_osdi isle_drive.osdi
.endc

vdd  vdd 0 1.2
ven  en 0 1.2
vchop chop 0 pwl(0 0 1u 0 1.001u 1.2 2u 1.2 2.001u 0)
vinp1 inp1 0 0.15
vinp2 inp2 0 0.3
vinp3 inp3 0 0.225
n1 vdd 0 en chop inp1 out1 out1 kicked
c1 out1 0 2p
n2 vdd 0 en chop inp2 out2 out2 kicked
c2 out2 0 2p
n3 vdd 0 en chop inp3 out3 out3 offset
c3 out3 0 2p
.model kicked isle_drive_va gm1=0.45m i1max=50u fpm=150meg fpt=1.4g fpe=400meg cgd1=0.1p
+ cgd2=0.1p r1=60k c1=0.2p vos=0 cid=0.2p cin=0.3p cfb=0.3p rz=1.1k cc=1.1p cxo=50f
+ gm6=3.7m i7=170u i6max=5m ic6=0.9 r2=3.4k vout0={vout0} co=0.14p gpb=0.3m cpb=6.5p
+ ckt=0 cko=0 gm7=2.4m gpc=11u cpc=0.15p cqo=0 gmc=36u idd_on=250u idd_off=10n
+ gx_off=2.7m gout_off=5.7m tau_wake=50n tau_chop=1n qchop={q} dqchop={dq} vos1=0
+ sv_white=1.4e-16 kf=2e-11
.model offset isle_drive_va gm1=0.45m i1max=50u fpm=150meg fpt=1.4g fpe=400meg cgd1=0.1p
+ cgd2=0.1p r1=60k c1=0.2p vos=0 cid=0.2p cin=0.3p cfb=0.3p rz=1.1k cc=1.1p cxo=50f
+ gm6=3.7m i7=170u i6max=5m ic6=0.9 r2=3.4k vout0={vout0} co=0.14p gpb=0.3m cpb=6.5p
+ ckt=0 cko=0 gm7=2.4m gpc=11u cpc=0.15p cqo=0 gmc=36u idd_on=250u idd_off=10n
+ gx_off=2.7m gout_off=5.7m tau_wake=50n tau_chop=1n qchop=0 dqchop=0 vos1={vos1}
+ sv_white=1.4e-16 kf=2e-11

.save v(chop) v(out1) v(out2) v(out3)
.tran 0.1n 3u
.control
run
write model_chop.raw
.endc
.end
