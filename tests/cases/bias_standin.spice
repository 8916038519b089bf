* Test input: an ideal stand-in of the bias cell with known figures.
* The pump reference sinks start_ua * (1 + 0.1 (vdd - 1.2)) once started, the
* VCO reference 18 uA * (1 - 0.2 (vdd - 1.2)) * (1 + 0.001 (T - 27)). The pump
* reference starts a fixed delay after vdd passes 1.0 V: delay_fast_ns after
* a ramp that was fast, delay_slow_ns after a slow one. With restarts=0 it stays
* off once the supply has fallen under 0.6 V while it ran. With holds=1 it runs
* from the first ramp on and through the dip.
.param start_ua=12 delay_fast_ns=300 delay_slow_ns=0 restarts=1 holds=0
.subckt bias reset iref ivco preset vdd vss
* Ramp rate sense, held
csense vdd s 1p
rsense s vss 1k
bhold  vss k i = v(s) > v(k) ? 1e-2*(v(s) - v(k)) : 0
chold  k vss 1p
rhold  k vss 1e12
* Delay after vdd passes 1.19 V
bpass  p vss v = 0.5*(1 + tanh(200*(v(vdd) - 1.0)))
rfast  p df {delay_fast_ns*1e-9/3/1e-12}
cfast  df vss 1p
rslow  p ds {delay_slow_ns*1e-9/3/1e-12 + 1}
cslow  ds vss 1p
bon    on vss v = v(k) > 0.3 ? v(df) : v(ds)
* Latch that holds the output off after a dip, once it has run
bran   vss rn i = (v(on) > 0.5 && v(rn) < 1) ? 1e-3 : 0
cran   rn vss 1p
rran   rn vss 1e12
bkill  vss kl i = (v(vdd) < 0.6 && v(rn) > 0.5 && v(kl) < 1) ? 1e-3 : 0
ckill  kl vss 1p
rkill  kl vss 1e12
* Outputs
bpump  iref vss i = start_ua*1e-6*(1 + 0.1*(v(vdd) - 1.2))
+                   *(holds > 0.5 ? 1 : 0.5*(1 + tanh(100*(v(on) - 0.95))))
+                   *((restarts > 0.5 || v(kl) < 0.5) ? 1 : 0)
bvco   ivco vss i = 18e-6*(1 - 0.2*(v(vdd) - 1.2))*(1 + 0.001*(temper - 27))
bpre   preset vss v = v(reset) > 0.5*v(vdd) ? 0.5*v(vdd) : 0
.ends
