* co-simulation check of the behavioural divider logic
.param vdd=0.7

* Stimulus
vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd})
vfb fb 0 pulse(0 {vdd} 2n 20p 20p 1n 3n)
vfb2 fb2 0 pulse(0 {vdd} 2.25n 20p 20p 1n 3n)

* Bridges stand in for standard cells
.model adc20 adc_bridge(in_low=0.35 in_high=0.35 rise_delay=20p fall_delay=20p)
.model dac20 dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20p t_fall=20p)
aadc [rst_n fb fb2] [d_rst_n d_fb d_fb2] adc20
adac [d_arm d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_residue6 d_residue5 d_residue4 d_residue3 d_residue2 d_residue1 d_residue0]
+ [arm s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 code6 code5 code4 code3 code2 code1 code0 mod4 mod3 mod2 mod1 mod0 residue6 residue5 residue4 residue3 residue2 residue1 residue0] dac20

* Build the logic in the run folder before this deck runs:
* iverilog -g2012 -Pcosim_behave.N=15 -Pcosim_behave.F=2592 -Pcosim_behave.GAIN=2304
*   -Pcosim_behave.S0=65500 -o cosim_behave.vvp benches/loop/cosim_behave.v rtl/dsm.sv rtl/scaler.sv
* ngspice stalls, rather than stops, when the file is missing, so run it under a timeout.
.model behave d_cosim simulation="ivlng" sim_args=["cosim_behave.vvp"] delay=20p

* Outputs are count_bits then code_bits, each MSB first
alogic [d_rst_n d_fb d_fb2]
+ [d_arm d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_residue6 d_residue5 d_residue4 d_residue3 d_residue2 d_residue1 d_residue0] behave

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 62n
linearize

* Decode the buses
let s_value = 32768*(v(s15) gt 0.35) + 16384*(v(s14) gt 0.35) + 8192*(v(s13) gt 0.35) + 4096*(v(s12) gt 0.35)
let s_value = s_value + 2048*(v(s11) gt 0.35) + 1024*(v(s10) gt 0.35) + 512*(v(s9) gt 0.35) + 256*(v(s8) gt 0.35)
let s_value = s_value + 128*(v(s7) gt 0.35) + 64*(v(s6) gt 0.35) + 32*(v(s5) gt 0.35) + 16*(v(s4) gt 0.35)
let s_value = s_value + 8*(v(s3) gt 0.35) + 4*(v(s2) gt 0.35) + 2*(v(s1) gt 0.35) + 1*(v(s0) gt 0.35)
let code_value = 64*(v(code6) gt 0.35) + 32*(v(code5) gt 0.35) + 16*(v(code4) gt 0.35) + 8*(v(code3) gt 0.35)
let code_value = code_value + 4*(v(code2) gt 0.35) + 2*(v(code1) gt 0.35) + 1*(v(code0) gt 0.35)
let mod_value = 16*(v(mod4) gt 0.35) + 8*(v(mod3) gt 0.35) + 4*(v(mod2) gt 0.35) + 2*(v(mod1) gt 0.35)
let mod_value = mod_value + 1*(v(mod0) gt 0.35)
let residue_value = 64*(v(residue6) gt 0.35) + 32*(v(residue5) gt 0.35) + 16*(v(residue4) gt 0.35) + 8*(v(residue3) gt 0.35)
let residue_value = residue_value + 4*(v(residue2) gt 0.35) + 2*(v(residue1) gt 0.35) + 1*(v(residue0) gt 0.35)
let arm_value = v(arm) gt 0.35

* Check the reset state
let index = floor(0.5n / 5p)
let errors = (s_value[index] ne 65500) + (code_value[index] ne 0) + (arm_value[index] ne 1)
let errors = errors + (mod_value[index] ne 12) + (residue_value[index] ne 0)

* Step the expected state one FB cycle at a time
let acc = 0
let s_expected = 65500
let code_expected = 0
let cycle = 0
while cycle lt 20
  let acc = acc + 2592
  let carry = acc ge 8192
  let acc = acc - 8192 * carry
  let mod_expected = 15 + carry
  let residue_expected = floor(acc * 2304 / 131072)
  let residue_expected = residue_expected - (residue_expected - 127) * (residue_expected gt 127)
  let edge = 2n + cycle * 3n

  * After FB, before FB2: MOD and RESIDUE new, S and CODE old
  let index = floor((edge + 0.15n) / 5p)
  let errors = errors + (mod_value[index] ne mod_expected) + (residue_value[index] ne residue_expected)
  let errors = errors + (s_value[index] ne s_expected) + (code_value[index] ne code_expected)
  let errors = errors + (arm_value[index] ne 1)

  * While FB2 is high: S and CODE taken, ARM low
  let s_expected = s_expected + mod_expected
  let s_expected = s_expected - 65536 * (s_expected ge 65536)
  let code_expected = residue_expected
  let index = floor((edge + 0.75n) / 5p)
  let errors = errors + (s_value[index] ne s_expected) + (code_value[index] ne code_expected)
  let errors = errors + (arm_value[index] ne 0)

  * After FB2 falls: ARM high again
  let index = floor((edge + 2n) / 5p)
  let errors = errors + (arm_value[index] ne 1) + (s_value[index] ne s_expected)

  let cycle = cycle + 1
end

echo "cycles_checked = $&cycle"
echo "s_final = $&s_expected"
echo "cosim_errors = $&errors"
wrdata cosim_check.txt s_value code_value mod_value residue_value arm_value
.endc

.end
