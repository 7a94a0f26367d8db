# logic: the one-cycle path from the TDC word to fine

Cause: the phase path must turn the TDC word captured at one ckr edge into
the fine register at the next (one reference cycle, 20 ns; design review
R5). The first cut decoded eps with a linear priority chain over 127 tap
positions and multiplied g*eps and then y*kinv in series. Yosys + ABC with
sky130_fd_sc_hd and OpenSTA (no sizing, no wires) put that path at 65 ns
with ss_100C_1v60.

Fix so far: the decoder uses log-depth prefix ORs and OR encoders (4459
generic cells before, about 3800 now); the PI keeps only
kinv*(alpha+rho)*phi_e (phi_e cut to 12 bits, the product's factor a
register) on the path and takes kinv*rho*S[k-1] from registers; the lock
detector reads phi_e one cycle late. The path is now about 29 ns at
tt_025C_1v80 and 58 ns at ss_100C_1v60 against 20 ns (same unsized
mapping; build/scratch/rtl_sta). Per module at tt: decode 10.7 ns to eps,
eps to phi_e 7.1 ns, phi_e to ftune 8.6 ns. ABC's figure for the decoder
moves between 7.9 and 23 ns with equivalent ways of writing the prefix OR,
so these are estimates until the OpenROAD flow sizes the netlist.

Open: not closed. A version that computes A*g*eps - A*k in parallel with
the wrap (kept in build/scratch/rtl_v3) did not help, because the
register-only multiplies then became the long path. A second cycle of
logic latency (L with z^-3) would cut the path into decode + phi_e (about
18 ns at tt) and the PI (about 9 ns); alpha = 11/64, rho = 1/512 then give
2.9 MHz and 0.5 dB peaking (alpha = 12/64: 3.3 MHz, 0.5 dB). At
ss_100C_1v60 the decode alone maps to about 23 ns here, so the slow corner
also needs the flow's sizing or a faster decoder. The latency belongs to
the architecture; the logic keeps one cycle until it changes.
