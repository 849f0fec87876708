# Bad inputs of the commands that read what a build left behind. Each must stop
# its command with a non-zero exit and a message that names the file and the item.

# kit-compare on a folder of extracted netlists where this netlist stands for
# the kit's inv_1 and kit_compare/case_kit.spice, renamed, for our INV_1
[kit_output_without_diffusion]
kit = "kit_output_without_diffusion.spice"
says = "Y has no nfet diffusion area; ad and as are 0 on each of its nfet drains and sources"

# mixvth summary on a build whose INV_1 layout is cut after its first bytes. The
# test generates the layout and cuts it, since we commit no GDS.
[summary_truncated_gds]
keep_bytes = 300
says = "mv272__INV_1.gds: does not read as a layout"

# block/pin_access/summary.py with --out in a folder that does not exist
[pin_access_out_missing_folder]
out = "absent/summary.txt"
says = "not found"
