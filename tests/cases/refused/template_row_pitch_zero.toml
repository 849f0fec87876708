[row]
libraries = ["mv272", "mv272b"]
height = 2.72                  # sky130_fd_sc_hd row, so our cells abut the kit's
site = "unithd"
site_width = 0.46              # unithd
rail_width = 0.48              # met1, centred on the row edge; one met1 track blocked at each edge
rail_li1_width = "{li.1}"      # li1 rail under the met1 rail

[pin_grid]
x_offset = 0.23                # li1 tracks of sky130hd
x_pitch = 0.46
y_offset = 0.17
y_pitch = 0
tracks = 8

# Pin rule. The router drops this via of the kit on a pin, and every pin needs
# that many grid crossings where the via's li1 lies wholly in the pin's li1 and
# its met1 keeps met1.2 from every other net of the cell.
via = "L1M1_PR"
tech_lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
input_crossings = 1
output_crossings = 2
signal_met1_tracks = 1         # horizontal met1 tracks that signal met1 may block

[well]
nwell_bottom = 1.305           # as sky130_fd_sc_hd
nwell_overhang = 0.19          # beyond the side and top edges, as sky130_fd_sc_hd

[implant]
# Kit cells draw hvtp from their edges, so an inset island of ours would sit
# under hvtp.2 from theirs. Draw the band across the full width instead.
hvtp_full_width = true
hvtp_bottom = 1.25             # up to the row top, as sky130_fd_sc_hd

[select]
nsdm_top = 1.015               # as sky130_fd_sc_hd
psdm_bottom = 1.355
overhang = 0.19                # nsdm below and psdm above the row, as sky130_fd_sc_hd
npc_margin = 0.1               # around a poly contact, as Magic's cifoutput grows npc

[device]
length = "{poly.1a}"
width_min = "{difftap.2@magic}"   # transistor width rule, also the smallest W of nfet_01v8_lvt
n_width_max = 0.65             # the widest nfet under the gate contact band
p_width_max = 1.0              # the widest pfet above it
diffusion_margin = "{poly.2} / 2 + {poly.8}"   # poly end-caps of flipped rows meet at poly.2

[characterise]
typical = "tt_027C_1v80"       # the corner whose delays the Verilog specify blocks take
slews = [0.01, 0.04, 0.15, 0.5, 1.5]              # ns, 20 to 80 % of a straight ramp
loads = [0.0005, 0.002, 0.0065, 0.02, 0.06]       # pF at drive 1, times the cell's drive
specify_point = [1, 1]         # slew and load index of the specify delays
max_step_ps = 2
