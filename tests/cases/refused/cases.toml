# Each case is one bad input that the build must refuse, naming the file, the item
# and the value, and leaving no output. A case with `replaces` stands in for that
# project file during `mixvth generate --lib mv272`. The others are kit rule
# sources for `mixvth rules`, with synthetic files from tests/cases/rules where
# none is given, or a rule table for `mixvth generate`.

# STICKS
[stick_track_outside]
replaces = "cells/sticks/INV_1.toml"
says = "INV_1.toml: pin A: track t9 is outside the 8 tracks of"

[stick_width_nan]
replaces = "cells/sticks/INV_1.toml"
says = "INV_1.toml: n slot 1: width of 'A:nan' is not a positive length"

[stick_width_inf]
replaces = "cells/sticks/INV_1.toml"
says = "INV_1.toml: p slot 1: width of 'A:inf' is not a positive length"

[stick_width_off_grid]
replaces = "cells/sticks/INV_1.toml"
says = "INV_1.toml: n slot 1: W 0.652 is off the 5 nm grid"

[stick_diffusion_alone]
replaces = "cells/sticks/INV_1.toml"
says = "INV_1.toml: n slot 4: diffusion VGND has no device beside it"

[stick_wire_missing_row]
replaces = "cells/sticks/INV_1.toml"
says = "INV_1.toml: li1 Y: point 2:n1 is on no contact row of the n diffusion at slot 2, which draws n0"

[stick_pin_level_twice]
replaces = "cells/sticks/INV_1.toml"
says = "INV_1.toml: pin Y: names a level twice"

[stick_box_one_corner]
replaces = "cells/sticks/INV_1.toml"
says = "INV_1.toml: li1 Y: 'box 2:t2' is not 'box SLOT:LEVEL SLOT:LEVEL' in li1"

# CELL TABLE
[table_inputs_list]
replaces = "cells/cells.toml"
says = "cells.toml: INV_1: inputs must be a space-separated string, not [\"A\"]"

[table_function_string]
replaces = "cells/cells.toml"
says = "cells.toml: INV_1: function must be a table, not \"!A\""

[table_expression_call]
replaces = "cells/cells.toml"
says = "cells.toml: INV_1: expression of Y is garbled: \"A (A)\""

[table_expression_empty]
replaces = "cells/cells.toml"
says = "cells.toml: INV_1: expression of Y is garbled: \"()\""

[table_spacer_extra_port]
replaces = "cells/cells.toml"
says = "cells.toml: AND2_MT: spacer names C, which is no port"

[table_sites_word]
replaces = "cells/cells.toml"
says = "cells.toml: FILL: sites must be a positive whole number, not \"one\""

# TEMPLATES
[template_flag_string]
replaces = "templates/row272.toml"
says = "row272.toml: [implant] hvtp_full_width = 'true' is not true or false"

[template_tracks_word]
replaces = "templates/row272.toml"
says = "row272.toml: [pin_grid] tracks = 'eight' is not a whole number of at least 1"

[template_tracks_fraction]
replaces = "templates/row272.toml"
says = "row272.toml: [pin_grid] tracks = 8.9 is not a whole number of at least 1"

[template_divide_by_zero]
replaces = "templates/row272.toml"
says = "row272.toml [device] diffusion_margin: formula '{poly.2} / (2 - 2) + {poly.8}' divides by zero"

[template_crossings_zero]
replaces = "templates/row272.toml"
says = "row272.toml: [pin_grid] output_crossings = 0 is not a whole number of at least 1"

[template_pitch_zero]
replaces = "templates/row272.toml"
says = "row272.toml: [pin_grid] x_pitch = 0 um is not a positive length"

[template_pitch_negative]
replaces = "templates/row272.toml"
says = "row272.toml: [pin_grid] x_pitch = -0.46 um is not a positive length"

[template_row_pitch_zero]
replaces = "templates/row272.toml"
says = "row272.toml: [pin_grid] y_pitch = 0 um is not a positive length"

[template_via_word]
replaces = "templates/row272.toml"
says = "row272.toml: [pin_grid] via = 1 is not a name"

# RULE SOURCES
[rules_scalefactor_empty]
tech = "refused/rules_scalefactor_empty.tech"
says = "rules_scalefactor_empty.tech line 9: scalefactor has no value"

[rules_tech_latin1]
tech = "rules/latin1.tech"
says = "latin1.tech line 7: byte 0xb5 at offset 72 is not UTF-8"

[rules_deck_latin1]
deck = "rules/latin1.drc"
says = "latin1.drc line 2: byte 0xb5 at offset 103 is not UTF-8"

[rules_table_latin1]
table = "rules/latin1_rules.json"
says = "latin1_rules.json line 20: byte 0xb5 at offset 287 is not UTF-8"

[rules_space_without_distance]
deck = "refused/rules_space_without_distance.drc"
says = "rules_space_without_distance.drc line 25: rule li.3: space() has no distance"

[rules_garbled_statement]
deck = "refused/rules_garbled_statement.drc"
says = "rules_garbled_statement.drc line 23: cannot parse rule poly.2 on poly"

[rules_unequal_on_poly]
deck = "refused/rules_unequal_on_poly.drc"
says = "rule poly.1a on poly disagrees: "
