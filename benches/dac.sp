sawxo_bias_dac block bench: IBIAS over the 16 codes, degeneration, compliance
* IREF: 50 nA from the VDD source through a bench current source with a
* 10 GOhm output resistance. IBIAS: held at VDD - 0.35 V (the OTA diode's
* level) by a source through 10 kOhm. Code bits from {vddh} sources through
* 1 kOhm (core-rail CMOS drivers).
.include ../circuits/sawxo_top.sp
VDD VDD 0 {vdd}
* code-line level, read by the control block
VVH VH 0 {vddh}
RVH VH 0 1Meg
* 4 Ut at the run's temperature: the weak-inversion saturation voltage
BUT UT4 0 V = 4*8.617333e-5*(temper + 273.15)
RUT UT4 0 1Meg
IREF VDD IREF DC 50n
RIREF VDD IREF 10G
VIB IBS 0 {vdd - 0.35}
RIB IBS IBIAS 10k
XDAC IREF B0 B1 B2 B3 IBIAS VDD 0 sawxo_bias_dac
VB0 B0S 0 0
RB0 B0S B0 1k
VB1 B1S 0 0
RB1 B1S B1 1k
VB2 B2S 0 0
RB2 B2S B2 1k
VB3 B3S 0 0
RB3 B3S B3 1k
.control
set num_threads=1
op
let vhv = v(vh)
set vhs = "$&vhv"
let ut4 = v(ut4)
set ut4 = "$&ut4"
let vibv = v(ibs)
set vibs = "$&vibv"
* code 0
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = 0
op
let x = -i(VIB)*1e9
set ib0 = "$&x"
* code 1
alter VB0 dc = $vhs
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = 0
op
let x = -i(VIB)*1e9
set ib1 = "$&x"
* code 2
alter VB0 dc = 0
alter VB1 dc = $vhs
alter VB2 dc = 0
alter VB3 dc = 0
op
let x = -i(VIB)*1e9
set ib2 = "$&x"
* code 3
alter VB0 dc = $vhs
alter VB1 dc = $vhs
alter VB2 dc = 0
alter VB3 dc = 0
op
let x = -i(VIB)*1e9
set ib3 = "$&x"
* code 4
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = $vhs
alter VB3 dc = 0
op
let x = -i(VIB)*1e9
set ib4 = "$&x"
* code 5
alter VB0 dc = $vhs
alter VB1 dc = 0
alter VB2 dc = $vhs
alter VB3 dc = 0
op
let x = -i(VIB)*1e9
set ib5 = "$&x"
* code 6
alter VB0 dc = 0
alter VB1 dc = $vhs
alter VB2 dc = $vhs
alter VB3 dc = 0
op
let x = -i(VIB)*1e9
set ib6 = "$&x"
* code 7
alter VB0 dc = $vhs
alter VB1 dc = $vhs
alter VB2 dc = $vhs
alter VB3 dc = 0
op
let x = -i(VIB)*1e9
set ib7 = "$&x"
* code 8
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = $vhs
op
let x = -i(VIB)*1e9
set ib8 = "$&x"
let vref = v(iref)
set vref = "$&vref"
let vd3 = v(xdac.d3)
set vd3 = "$&vd3"
let vs3 = v(xdac.s3)
set vs3 = "$&vs3"
let vout = v(ibias)
set vout = "$&vout"
* IBIAS pin at 0.15 V (ss_cold compliance) and across the pushing range
alter VIB dc = 0.15
op
let x = -i(VIB)*1e9
set ib8lo = "$&x"
let vd3lo = v(xdac.d3)
set vd3lo = "$&vd3lo"
let vs3lo = v(xdac.s3)*1000
set vs3lo = "$&vs3lo"
alter VIB dc = 0.20
op
let x = -i(VIB)*1e9
set ib8p20 = "$&x"
alter VIB dc = 0.35
op
let x = -i(VIB)*1e9
set ib8p35 = "$&x"
alter VIB dc = $vibs
* code 9
alter VB0 dc = $vhs
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = $vhs
op
let x = -i(VIB)*1e9
set ib9 = "$&x"
* code 10
alter VB0 dc = 0
alter VB1 dc = $vhs
alter VB2 dc = 0
alter VB3 dc = $vhs
op
let x = -i(VIB)*1e9
set ib10 = "$&x"
* code 11
alter VB0 dc = $vhs
alter VB1 dc = $vhs
alter VB2 dc = 0
alter VB3 dc = $vhs
op
let x = -i(VIB)*1e9
set ib11 = "$&x"
* code 12
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = $vhs
alter VB3 dc = $vhs
op
let x = -i(VIB)*1e9
set ib12 = "$&x"
* code 13
alter VB0 dc = $vhs
alter VB1 dc = 0
alter VB2 dc = $vhs
alter VB3 dc = $vhs
op
let x = -i(VIB)*1e9
set ib13 = "$&x"
* code 14
alter VB0 dc = 0
alter VB1 dc = $vhs
alter VB2 dc = $vhs
alter VB3 dc = $vhs
op
let x = -i(VIB)*1e9
set ib14 = "$&x"
* code 15
alter VB0 dc = $vhs
alter VB1 dc = $vhs
alter VB2 dc = $vhs
alter VB3 dc = $vhs
op
let x = -i(VIB)*1e9
set ib15 = "$&x"
let dg = max(v(xdac.sref), v(xdac.sb))
let dg = max(dg, max(v(xdac.s0), v(xdac.s1)))
let dg = max(dg, max(v(xdac.s2), v(xdac.s3)))*1000
set degmv = "$&dg"
let ib = vector(16)
let ib[0] = $ib0
let ib[1] = $ib1
let ib[2] = $ib2
let ib[3] = $ib3
let ib[4] = $ib4
let ib[5] = $ib5
let ib[6] = $ib6
let ib[7] = $ib7
let ib[8] = $ib8
let ib[9] = $ib9
let ib[10] = $ib10
let ib[11] = $ib11
let ib[12] = $ib12
let ib[13] = $ib13
let ib[14] = $ib14
let ib[15] = $ib15
let stepmin = 1e9
let k = 1
while k < 16
  let st = ib[k] - ib[k-1]
  if st < stepmin
    let stepmin = st
  end
  let k = k + 1
end
let ib0 = ib[0]
let ib8 = ib[8]
let ib15 = ib[15]
echo "ibias0_na = $&ib0"
echo "ibias8_na = $&ib8"
echo "ibias15_na = $&ib15"
echo "dac_step_min_na = $&stepmin"
echo "dac_deg_mv = $degmv"
echo "ibias8_at_150mv_na = $ib8lo"
let pu = ($ib8p35/$ib8p20 - 1)*100
echo "ibias8_push_pct = $&pu"
echo "iref_pin_v = $vref"
echo "ibias_pin_v = $vout"
let vds = $vd3lo*1000 - $vs3lo
let sl = vds - $ut4*1000
echo "code8_mirror_vds_150mv_mv = $&vds"
echo "code8_deg_150mv_mv = $vs3lo"
echo "dac_slack_150mv_mv = $&sl"
.endc
.end
