* vco_core with its coil at fixed codes, ideal vbn and loads
.include corner.spice
.include cells.spice
.param vt=0.6 vbnv=0.85 code=32
vdd vdd 0 {vdd}
vtune vtune 0 {vt}
vbn vbn 0 {vbnv}
vc5 c5 0 {vdd*floor(code/32)}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
Xcore ta tb vtune c5 c4 c3 c2 c1 c0 0 0 0 0 vbn vdd 0 vco_core
Xcoil ta tb 0 coil
Cbuf_a ta 0 12f
Cbuf_b tb 0 12f
Cpd tb 0 10f
.ic v(ta)=0.6 v(tb)=0.4
.option method=trap
.control
foreach c 0 32 63
  foreach v 0.35 0.85
    alterparam code=$c
    alterparam vt=$v
    reset
    tran 3p 12n 0 3p uic
    meas tran t1 when v(tb)=v(ta) rise=30
    meas tran t2 when v(tb)=v(ta) rise=60
    let f = 30/(t2-t1)
    meas tran amp pp v(tb) from=10n to=12n
    meas tran idd avg i(vdd) from=10n to=12n
    echo "code $c vtune $v f $&f amp_pp $&amp idd $&idd"
  end
end
.endc
.end
