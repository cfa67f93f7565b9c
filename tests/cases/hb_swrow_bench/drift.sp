* haburst bridge drift tt25
.lib cornerMOSlv.lib mos_tt
.include "hb_swrow.pex.spice"
.temp 25.0
vc1 n_c1 0 1.2
vc2 n_c2 0 1.2
vc3 n_c3 0 1.2
vc4 n_c4 0 1.2
vc5 n_c5 0 1.2
vc6 n_c6 0 1.2
vc7 n_c7 0 1.2
vc8 n_c8 0 0
vc9 n_c9 0 0
vc10 n_c10 0 0
vc11 n_c11 0 0
vc12 n_c12 0 0
vc13 n_c13 0 0
vc14 n_c14 0 0
vc15 n_c15 0 0
vc16 n_c16 0 0
vd1 n_d1 0 0.0
vd2 n_d2 0 1.2
vg1 n_g1 0 1.2
vg2 n_g2 0 0.0
vpause n_pause 0 0
vpause_b n_pause_b 0 1.2
vvs n_vs 0 0.4
vgr n_gr 0 0
vvdd n_vdd 0 1.2
vvss n_vss 0 0
rl n_outp n_rl 100.0
vrl n_rl n_outn 0
xdut n_pause n_pause_b n_vdd n_vss n_c1 n_c10 n_c11 n_c12 n_c13 n_c14 n_c15 n_c16 n_c2 n_c3 n_c4 n_c5 n_c6 n_c7 n_c8 n_c9 n_d1 n_d2 n_g1 n_g2 n_vs n_outp n_outn n_gr hb_swrow
.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 gmin=1e-15
option klu
option temp=-40
alter rl = 100
op
let a = v(n_outp) - v(n_outn)
echo "RES -40 100 $&a"
alter rl = 110
op
let a = v(n_outp) - v(n_outn)
echo "RES -40 110 $&a"
option temp=-20
alter rl = 100
op
let a = v(n_outp) - v(n_outn)
echo "RES -20 100 $&a"
alter rl = 110
op
let a = v(n_outp) - v(n_outn)
echo "RES -20 110 $&a"
option temp=0
alter rl = 100
op
let a = v(n_outp) - v(n_outn)
echo "RES 0 100 $&a"
alter rl = 110
op
let a = v(n_outp) - v(n_outn)
echo "RES 0 110 $&a"
option temp=25
alter rl = 100
op
let a = v(n_outp) - v(n_outn)
echo "RES 25 100 $&a"
alter rl = 110
op
let a = v(n_outp) - v(n_outn)
echo "RES 25 110 $&a"
option temp=50
alter rl = 100
op
let a = v(n_outp) - v(n_outn)
echo "RES 50 100 $&a"
alter rl = 110
op
let a = v(n_outp) - v(n_outn)
echo "RES 50 110 $&a"
option temp=80
alter rl = 100
op
let a = v(n_outp) - v(n_outn)
echo "RES 80 100 $&a"
alter rl = 110
op
let a = v(n_outp) - v(n_outn)
echo "RES 80 110 $&a"
option temp=100
alter rl = 100
op
let a = v(n_outp) - v(n_outn)
echo "RES 100 100 $&a"
alter rl = 110
op
let a = v(n_outp) - v(n_outn)
echo "RES 100 110 $&a"
option temp=125
alter rl = 100
op
let a = v(n_outp) - v(n_outn)
echo "RES 125 100 $&a"
alter rl = 110
op
let a = v(n_outp) - v(n_outn)
echo "RES 125 110 $&a"
quit
.endc
.end
