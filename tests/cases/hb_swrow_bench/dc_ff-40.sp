* haburst bridge dc ff-40
.lib cornerMOSlv.lib mos_ff
.include "hb_swrow.pex.spice"
.temp -40.0
vc1 n_c1 0 0
vc2 n_c2 0 0
vc3 n_c3 0 0
vc4 n_c4 0 0
vc5 n_c5 0 0
vc6 n_c6 0 0
vc7 n_c7 0 0
vc8 n_c8 0 0
vc9 n_c9 0 0
vc10 n_c10 0 0
vc11 n_c11 0 0
vc12 n_c12 0 0
vc13 n_c13 0 0
vc14 n_c14 0 0
vc15 n_c15 0 0
vc16 n_c16 0 0
vd1 n_d1 0 0
vd2 n_d2 0 0
vg1 n_g1 0 0
vg2 n_g2 0 0
vpause n_pause 0 0
vpause_b n_pause_b 0 1.32
vvs n_vs 0 0.4
vgr n_gr 0 0
vvdd n_vdd 0 1.32
vvss n_vss 0 0
rl n_outp n_rl 100.0
vrl n_rl n_outn 0
xdut n_pause n_pause_b n_vdd n_vss n_c1 n_c10 n_c11 n_c12 n_c13 n_c14 n_c15 n_c16 n_c2 n_c3 n_c4 n_c5 n_c6 n_c7 n_c8 n_c9 n_d1 n_d2 n_g1 n_g2 n_vs n_outp n_outn n_gr hb_swrow
.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 gmin=1e-15
option klu
alter vg1 dc = 1.32
alter vg2 dc = 0
alter vd1 dc = 0
alter vd2 dc = 1.32
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 0 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 1 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 2 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 3 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 4 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 5 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 6 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 7 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 8 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 9 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 10 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 11 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 1.32
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 12 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 1.32
alter vc13 dc = 1.32
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 13 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 1.32
alter vc13 dc = 1.32
alter vc14 dc = 1.32
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 14 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 1.32
alter vc13 dc = 1.32
alter vc14 dc = 1.32
alter vc15 dc = 1.32
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES p 15 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 1.32
alter vc13 dc = 1.32
alter vc14 dc = 1.32
alter vc15 dc = 1.32
alter vc16 dc = 1.32
op
let a = v(n_outp) - v(n_outn)
echo "RES p 16 $&a $&i(vvs) $&i(vrl)"
alter vg1 dc = 0
alter vg2 dc = 1.32
alter vd1 dc = 1.32
alter vd2 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 0 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 1 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 2 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 3 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 4 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 5 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 6 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 7 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 8 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 9 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 10 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 11 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 1.32
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 12 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 1.32
alter vc13 dc = 1.32
alter vc14 dc = 0
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 13 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 1.32
alter vc13 dc = 1.32
alter vc14 dc = 1.32
alter vc15 dc = 0
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 14 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 1.32
alter vc13 dc = 1.32
alter vc14 dc = 1.32
alter vc15 dc = 1.32
alter vc16 dc = 0
op
let a = v(n_outp) - v(n_outn)
echo "RES n 15 $&a $&i(vvs) $&i(vrl)"
alter vc1 dc = 1.32
alter vc2 dc = 1.32
alter vc3 dc = 1.32
alter vc4 dc = 1.32
alter vc5 dc = 1.32
alter vc6 dc = 1.32
alter vc7 dc = 1.32
alter vc8 dc = 1.32
alter vc9 dc = 1.32
alter vc10 dc = 1.32
alter vc11 dc = 1.32
alter vc12 dc = 1.32
alter vc13 dc = 1.32
alter vc14 dc = 1.32
alter vc15 dc = 1.32
alter vc16 dc = 1.32
op
let a = v(n_outp) - v(n_outn)
echo "RES n 16 $&a $&i(vvs) $&i(vrl)"
quit
.endc
.end
