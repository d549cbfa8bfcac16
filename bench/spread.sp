* isle-drive spread bench: loop crossing over 0, 27, 55 and 85 C
* The loop bench's return ratio at each temperature; python3 -m measure spread

vdd  vdd 0 {vdd}
* EN high, through 1 kOhm
ven  enx 0 {vdd}
xren enx en 0 rppd w=1u l=3.62u b=0
* CHOP at the phase chop (0 straight, 1 crossed), through 1 kOhm
.param chop = 0
vchop chopx 0 {chop*vdd}
xrch chopx chop 0 rppd w=1u l=3.62u b=0
vinp inpx 0 0.3
xrin inpx inp 0 rppd w=1u l=3.62u b=0
* the loop bench's probe between OUT and FB, into 2 pF
xdut vdd 0 en chop inp fb out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u
vm1  out pa dc 0
vinj pb pa dc 0 ac 0
vm2  pb fb dc 0
iinj 0 pb dc 0 ac 0

.control
* spread_v_T_N.raw, spread_i_T_N.raw: T 1 to 4 for 0 to 85 C, N the input point
let ti = 1
foreach celsius 0 27 55 85
  option temp=$celsius
  let point = 1
  foreach inp 0.15 0.225 0.3
    alter vinp dc = $inp
    alter vinj ac = 1
    alter iinj ac = 0
    ac dec 40 10k 2g
    write spread_v_{$&ti}_{$&point}.raw v(pa) v(pb) i(vm1) i(vm2)
    alter vinj ac = 0
    alter iinj ac = 1
    ac dec 40 10k 2g
    write spread_i_{$&ti}_{$&point}.raw v(pa) v(pb) i(vm1) i(vm2)
    alter iinj ac = 0
    let point = point + 1
  end
  let ti = ti + 1
end
.endc
.end
