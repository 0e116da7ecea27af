# kerfrac control logic constraints (ps, fF)

current_design kerfrac_logic

# Clocks
set ref_period 4000
set fb_period 4000

# FBCLK is P1 through its own buffer, high for two oscillator periods (500 ps at 4.0 GHz)
set fb_high 500

create_clock -name REF -period $ref_period [get_ports REF]
create_clock -name FBCLK -period $fb_period -waveform [list 0 $fb_high] [get_ports FBCLK]

# Separate the domains
# Every crossing goes through a handshake, a Gray count or two flops, except the sample
# of EARLY, which is timed below. It is the only path from REF's falling edge into FBCLK,
# so only paths launched by REF's rising edge are cut in that direction.
set_false_path -from [get_clocks FBCLK] -to [get_clocks REF]
set_false_path -rise_from [get_clocks REF] -to [get_clocks FBCLK]

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Register port and control outputs
# The host and the analog blocks each take a fifth of the REF period.
set port_budget [expr {0.2 * $ref_period}]
set_input_delay $port_budget -clock REF [get_ports {CFG_WE CFG_ADDR[*] CFG_WDATA[*]}]
set_output_delay $port_budget -clock REF \
    [get_ports {CFG_RDATA[*] LOCK CAL_FAIL BAND[*] ICP[*] CP_EN HOLD HOLD_HIGH HOLD_LOW RANGE[*]}]

# Arbiter decision
# EARLY is valid 1 ns after REF and never changes before the next REF edge. REF's
# falling edge samples it.
set_input_delay -max 1000 -clock REF [get_ports EARLY]
set_input_delay -min 0 -clock REF [get_ports EARLY]

# Sample of EARLY into the LMS
# In lock FB sits at REF, and FBCLK comes T - L - cT/128 after FB, where T is the
# oscillator's period, L the converter's latency and c its code. The FBCLK edge that
# takes the sample comes 2000 ps + T - L - cT/128 after REF's falling edge, at least
# 1140 ps in the converter bench (ss, code 127), and the edge before it at least
# 1500 ps ahead of REF's falling edge, because FBCLK never follows FB by more than T.
set_max_delay 700 -fall_from [get_clocks REF] -to [get_clocks FBCLK]
set_min_delay -1500 -fall_from [get_clocks REF] -to [get_clocks FBCLK]

# Converter code and modulus
# The converter loads CODE from P1's falling edge, two oscillator periods after
# FBCLK rises, so RESIDUE must settle within 500 ps at 4.0 GHz. The 100 ps output
# delay covers FBCLK's own buffer, which puts the port's edge after P1's. MOD is
# held to the same window, shorter than the divider's reload needs.
set_output_delay 100 -clock FBCLK -clock_fall [get_ports {RESIDUE[*] MOD[*]}]

# Asynchronous inputs
# RST_N asserts at once and is released through a synchroniser in each domain.
# PHASE_OK is sampled after FB and passes two flops on REF.
set_false_path -from [get_ports {RST_N PHASE_OK}]
