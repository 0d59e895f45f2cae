* Polagil core bench ports: conv_in's output at B and conv_out's input at OUT (node rfout)

* conv_in seen from B, fitted at f0 of each setting by the ports bench (make ports, or
* signoff sim signoff/polagil.toml ports --corner tt --at acode=N, 2026-12-23 14:41 UTC, schematic).
* The corners move R by -38% to +16% (slow_cold and fast_hot at setting 3) and C by +-10%.
* R returns to VCM1, where INT1 holds B, so it carries no DC. The source's DC is the net current
* that the conveyor delivers into B.
.param in_r={acode == 0 ? 2388k : acode == 1 ? 1400k : acode == 2 ? 719k : 349k}
.param in_c={acode == 0 ? 50.1f : acode == 1 ? 51.2f : acode == 2 ? 52.5f : 53.7f}
.param in_dc={acode == 0 ? 0.28u : acode == 1 ? 0.57u : acode == 2 ? 0.86u : 1.14u}

idrive 0 b dc {in_dc}
rin b vcm1 {in_r}
cin b 0 {in_c}

* conv_out's input, from the same runs: 353 to 388 ohm and 46 to 49 fF at every setting and
* corner, returned to the level that the input takes at each corner (1.146 V at slow_cold,
* 1.131 V at tt, 1.093 V at fast_hot). The level is keyed by the supply, which differs at each
* corner. The core's operating point is not found at slow_cold, settings 2 and 3, with the return
* at the tt level, nor with the return as a behavioural source.
.param out_level={vdd < 3.15 ? 1.146 : vdd > 3.45 ? 1.093 : 1.131}
vreturn out_return 0 dc {out_level}
rout rfout out_return 370
cout rfout 0 47f
