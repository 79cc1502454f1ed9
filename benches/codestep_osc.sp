codestep_osc: the frequency's recovery after the MSB switches on while oscillating
* Beside the codestep row (DC state, no motional arm), `make codestep-osc`
* runs this deck at tt (design review L5): the crystal started at the
* settled amplitude (a_set = 160 mV peak at XIN, oscsettle bench at tt) at
* load code 0; after 150 cycles (t_step) the MSB's code line rises to VDDH
* (ISTEP drives VDDH/1 kOhm into LOAD7, whose 1 kOhm line to its 0 V source
* then sits at VDDH), and 400 more cycles follow, one fixed step (T/200,
* trapezoidal). scripts/freq_post.py prints f_before_ppm and f_after_ppm
* (100 periods each) and t_recover_ms, from when every 20-period frequency
* stays within 0.5 ppm of the final one. The fixed step's phase error
* (82 ppm low) is common to both. Not in CI (~10 minutes).
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
.param load_code = 0
.param a_set = 0.16
.param c_node = 11.6p
.param i_start = {a_set*2*3.14159265*32768*c_node}
.param t_step = 4.5776m
XM XIN XOUT xtal_motional ppm=0 i0={i_start}
ISTEP 0 LOAD7 PWL(0 0 {t_step} 0 {t_step+10n} {vddh/1k})
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* operating point by continuation in the supply (benches/seed_op.sh)
let vend = @vvdd[dc]
dc vvdd 0.3 $&vend 0.01
wrnodev dcsol.txt
shell sh $ROOT/benches/seed_op.sh run.sp dcsol.txt seeded.sp
source seeded.sp
destroy all
save @l.xm.lm[i] xin xout
tran 0.15u 16.785m 0 0.15u
let ix = @l.xm.lm[i]
wrdata codestep_osc_wave.txt ix xin xout
* the step time for scripts/freq_post.py (ngspice's echo writes the file;
* a shell redirection inside `shell` is not honoured)
echo 4.5776e-3 > codestep_osc_step.txt
.endc
.end
