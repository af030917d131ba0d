switch_step: turn-off step and on-resistance of the input switch sw_in
* Five copies of the switch in one run. Each of the first four holds 2 pF on either side, both
* started at vin, and opens at t0 with edges of tedge (0.2 ns, the edge the clock generator is
* to give this load):
*   xn  the NMOS half alone (CK falls), the PMOS half held off, the dummies held off
*   xp  the PMOS half alone (CKB rises), the NMOS half held off, the dummies held off
*   xtg the whole gate, the dummies held off (CKD low, CKDB high)
*   xd  the whole gate with the dummies driven by the opposite edges at the same instant
* Two more copies have A held at vin by a source, as the input and the ota output hold it in
* scia, so the channel charge need not split evenly: xs with the dummies held off, xsd with
* them driven, and xsl, xsld the same with edges of tslow (2 ns), a tenth as fast. A step is v(b) after the edge less v(b) before it, on the capacitor side B. The
* last copy is on, with 1 mV across it at vin, for the on-resistance.
.param vdd = 1.8
.param vin = 0.9
.param ch = 2p
.param t0 = 5n
.param tedge = 0.2n
.param tslow = 2n
.param dv = 1m
.csparam t0 = {t0}
.csparam vin = {vin}
.csparam dv = {dv}
.options reltol=1e-6

Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Vfall fall 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0)
Vrise rise 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
Vfalls falls 0 pwl(0 {vdd} {t0} {vdd} {t0+tslow} 0)
Vrises rises 0 pwl(0 0 {t0} 0 {t0+tslow} {vdd})

* sw_in: A B CK CKB CKD CKDB VDD VSS
xn an bn fall hi lo hi vdd vss sw_in
Can an 0 {ch}
Cbn bn 0 {ch}
xp ap bp lo rise lo hi vdd vss sw_in
Cap ap 0 {ch}
Cbp bp 0 {ch}
xtg atg btg fall rise lo hi vdd vss sw_in
Catg atg 0 {ch}
Cbtg btg 0 {ch}
xd ad bd fall rise rise fall vdd vss sw_in
Cad ad 0 {ch}
Cbd bd 0 {ch}
xs as bs fall rise lo hi vdd vss sw_in
Vas as 0 {vin}
Cbs bs 0 {ch}
xsd asd bsd fall rise rise fall vdd vss sw_in
Vasd asd 0 {vin}
Cbsd bsd 0 {ch}
xsl asl bsl falls rises lo hi vdd vss sw_in
Vasl asl 0 {vin}
Cbsl bsl 0 {ch}
xsld asld bsld falls rises rises falls vdd vss sw_in
Vasld asld 0 {vin}
Cbsld bsld 0 {ch}
.ic v(bsl)={vin} v(bsld)={vin} v(bs)={vin} v(bsd)={vin} v(an)={vin} v(bn)={vin} v(ap)={vin} v(bp)={vin} v(atg)={vin} v(btg)={vin} v(ad)={vin} v(bd)={vin}

xr ar br hi lo lo hi vdd vss sw_in
Var ar 0 {vin}
Vbr br 0 {vin+dv}

.control
op
let ron_kohm = dv/abs(i(vbr))/1000
echo ron_kohm = $&ron_kohm

tran 5p 30n
meas tran bn0 find v(bn) at=$&t0
meas tran bn1 find v(bn) at=29n
meas tran bp0 find v(bp) at=$&t0
meas tran bp1 find v(bp) at=29n
meas tran btg0 find v(btg) at=$&t0
meas tran btg1 find v(btg) at=29n
meas tran bd0 find v(bd) at=$&t0
meas tran bd1 find v(bd) at=29n
meas tran atg1 find v(atg) at=29n
meas tran bs0 find v(bs) at=$&t0
meas tran bs1 find v(bs) at=29n
meas tran bsd0 find v(bsd) at=$&t0
meas tran bsd1 find v(bsd) at=29n
meas tran bsl0 find v(bsl) at=$&t0
meas tran bsl1 find v(bsl) at=29n
meas tran bsld0 find v(bsld) at=$&t0
meas tran bsld1 find v(bsld) at=29n
let step_n_mv = 1000*(bn1 - bn0)
let step_p_mv = 1000*(bp1 - bp0)
let step_tg_mv = 1000*(btg1 - btg0)
let step_dummy_mv = 1000*(bd1 - bd0)
let step_tg_a_mv = 1000*(atg1 - vin)
echo step_n_mv = $&step_n_mv
echo step_p_mv = $&step_p_mv
echo step_tg_mv = $&step_tg_mv
echo step_tg_a_mv = $&step_tg_a_mv
echo step_dummy_mv = $&step_dummy_mv
let step_source_mv = 1000*(bs1 - bs0)
let step_source_dummy_mv = 1000*(bsd1 - bsd0)
echo step_source_mv = $&step_source_mv
echo step_source_dummy_mv = $&step_source_dummy_mv
let step_slow_mv = 1000*(bsl1 - bsl0)
let step_slow_dummy_mv = 1000*(bsld1 - bsld0)
echo step_slow_mv = $&step_slow_mv
echo step_slow_dummy_mv = $&step_slow_dummy_mv
* how much of the gate's step the dummy takes away
let dummy_removes_pct = 100*(1 - step_dummy_mv/step_tg_mv)
echo dummy_removes_pct = $&dummy_removes_pct
let dummy_removes_source_pct = 100*(1 - step_source_dummy_mv/step_source_mv)
echo dummy_removes_source_pct = $&dummy_removes_source_pct
.endc
.end
