bias operating point, readback, supply and compliance
VVDD VDD 0 {vdd}
XB IBO IBT IBM VDD 0 bias
VO IBO 0 1.5
VT LT IBT 0
VM LM IBM 0
XLT LT LT VDD VDD sg13_hv_pmos w=5u l=1u
XLM LM LM VDD VDD sg13_hv_pmos w=5u l=1u

* UNIT READBACK
BTK TK 0 V=temper+273.15
VRU RU 0 1
XRU RU 0 0 rppd w=3u l=180u b=0

.control
set num_threads=1
optran 1 1 1 100n 2m 0

* OPERATING POINT
op
let ru = -1/i(vru)
let ibo = -i(vo)
let ibo_ua = 1e6*ibo
let ibt_ua = 1e6*i(vt)
let ibm_ua = 1e6*i(vm)
let ru_kohm = ru/1000
let readback_err_pct = 100*(v(xb.rs)/ru/ibo - 1)
let readback_ua = 1e6*v(xb.rs)/ru
let expected = 10.22e-6*(15561/ru)^2*(v(tk)/300.15)^0.73
let formula_err_pct = 100*(v(xb.rs)/ru/expected - 1)
let core_ua = -1e6*(i(vvdd) + i(vt) + i(vm))
print ibo_ua ibt_ua ibm_ua ru_kohm readback_ua readback_err_pct formula_err_pct core_ua
set ibo_nom = "$&ibo"

* SUPPLY
dc vvdd 3.0 3.6 0.3
let line_pct_per_v = 100*(-i(vo)[2] + i(vo)[0])/0.6/$ibo_nom
print line_pct_per_v

* COMPLIANCE
* The sink node swings from 0.5 V to 3.0 V, the lowest supply, against 1.5 V.
dc vo 0.5 3.0 0.5
let compliance_low_pct = 100*(-i(vo)[0]/$ibo_nom - 1)
let compliance_high_pct = 100*(-i(vo)[5]/$ibo_nom - 1)
print compliance_low_pct compliance_high_pct
.endc
.end
