# Synthetic HBT arrays for the primitive checker. Rows are written top first, as drawn.
# D is a dummy (collector, base and emitter on VSS); any other name is a junction's collector net.
# groups gives each table group its rows, and junctions a group's junction names and their collector nets.
# nudge moves one unit's emitter window, marker and labels by (row, column, dx, dy) nm, row 0 at the bottom,
# and leaves its substrate-tie ring in place, so the unit stays in the array.
# The default pitch is 5300 x 5710 nm, the loop_core pitch.

# PASSING ARRAYS
[[case]]
name = "common_centroid_2x6"
rows = ["D B A A B D", "D A B B A D"]
passes = true

[[case]]
name = "one_to_eight_centre"
rows = ["D D D D D", "D A A A D", "D A B A D", "D A A A D", "D D D D D"]
passes = true

[[case]]
name = "x_offset_at_half_pitch"
rows = ["D A B A B D"]
passes = true

[[case]]
name = "y_offset_at_half_pitch"
rows = ["D D D D", "D D D D", "D A A D", "D A A D", "D D D D"]
passes = true

[[case]]
name = "worst_is_b"
rows = ["D A B A B D"]
nudge = [[0, 3, 1, 0]]
passes = true
says = ["worst B at 2650 nm, 0 nm"]

[[case]]
name = "worst_is_a"
rows = ["D A B A B D"]
nudge = [[0, 4, -1, 0]]
passes = true
says = ["worst A at -2650 nm, 0 nm"]

# JUST PAST EACH TOLERANCE
[[case]]
name = "x_offset_past_half_pitch_a"
rows = ["D A B A B D"]
nudge = [[0, 3, -2, 0]]
says = ["FAIL centroid", "junction A centroid is -2651 nm, 0 nm"]

[[case]]
name = "x_offset_past_half_pitch_b"
rows = ["D A B A B D"]
nudge = [[0, 4, 2, 0]]
says = ["FAIL centroid", "junction B centroid is 2651 nm, 0 nm"]

[[case]]
name = "y_offset_past_half_pitch"
rows = ["D D D D", "D D D D", "D A A D", "D A A D", "D D D D"]
nudge = [[1, 0, 0, -2], [1, 1, 0, -2], [1, 2, 0, -2], [1, 3, 0, -2]]
says = ["FAIL centroid", "junction A centroid is 0 nm, -2856 nm"]

[[case]]
name = "ring_cut_1nm"
rows = ["D B A A B D", "D A B B A D"]
ring_cut = 1
says = ["FAIL guard_ring", "no closed guard ring"]

[[case]]
name = "psd_short_1nm"
rows = ["D B A A B D", "D A B B A D"]
psd_short = 1
says = ["FAIL guard_ring", "not wholly under pSD"]

# OTHER FAULTS
[[case]]
name = "no_ring"
rows = ["D B A A B D", "D A B B A D"]
ring = false
says = ["FAIL guard_ring", "no closed guard ring"]

[[case]]
name = "ring_without_contacts"
rows = ["D B A A B D", "D A B B A D"]
ring_contacts = false
says = ["FAIL guard_ring", "has no contacts"]

[[case]]
name = "ring_on_other_net"
rows = ["D B A A B D", "D A B B A D"]
ring_net = "VDD"
says = ["FAIL guard_ring", "is on VDD, the array's dummies on VSS"]

[[case]]
name = "left_end_not_dummy"
rows = ["D B A A B D", "A D B B A D"]
says = ["FAIL row_end_dummies", "row 0 of the HBT array with its ring's lower-left corner at (-2.650, -2.855) um ends on the left in junction A"]

[[case]]
name = "right_end_not_dummy"
rows = ["D B A A B A", "D A B B A D"]
says = ["FAIL row_end_dummies", "row 1 of the HBT array with its ring's lower-left corner at (-2.650, -2.855) um ends on the right in junction A"]

[[case]]
name = "dummies_on_two_nets"
rows = ["D B A A B D", "D A B B A D"]
dummy_net = [[1, 5, "VDD"]]
says = ["FAIL row_end_dummies", "on 2 nets"]

[[case]]
name = "one_to_eight_off_centre"
rows = ["D D D D D", "D A A A D", "D A A B D", "D A A A D", "D D D D D"]
says = ["FAIL single_unit", "junction B's only unit is 5300 nm, 0 nm"]

[[case]]
name = "two_arrays_table_says_one"
rows = ["D A B D"]
second_array = true
says = ["FAIL arrays", "found 2 HBT arrays of 8 units, the table expects 1"]

[[case]]
name = "no_emitter_windows"
rows = ["D A B D"]
omit = ["EmWind"]
says = ["FAIL layers", "EmWind 33/0"]

[[case]]
name = "no_hbt_markers"
rows = ["D A B D"]
omit = ["TRANS"]
says = ["FAIL layers", "TRANS 26/0"]

[[case]]
name = "no_hbt_at_all"
rows = ["D A B D"]
omit = ["TRANS", "EmWind"]
says = ["FAIL layers", "TRANS 26/0"]

[[case]]
name = "missing_label"
rows = ["D A B D"]
omit_label = [0, 1, "E"]
says = ["FAIL arrays", "has 0 E labels on TEXT, not one"]

# GROUPS OF ROWS, EACH WITH ITS OWN CENTRE
[[case]]
name = "two_groups"
rows = ["D C E E C D", "D E C C E D", "D B A A B D", "D A B B A D"]
groups = { top = [2, 3] }
passes = true
says = ["pass junctions two_groups: nothing to judge", "4 junctions, worst A at 0 nm, 0 nm from the centre of the HBT array with its ring's lower-left corner at ("]

[[case]]
name = "two_groups_read_as_one"
rows = ["D C E E C D", "D E C C E D", "D B A A B D", "D A B B A D"]
says = ["FAIL centroid", "junction A centroid is 0 nm, -5710 nm"]

[[case]]
name = "group_past_last_row"
rows = ["D B A A B D", "D A B B A D"]
groups = { top = [2] }
says = ["FAIL centroid", "group top names row 2"]

# A 1:7 PTAT ROW OVER A LOOP ARRAY, JUDGED AS ITS OWN GROUP
[[case]]
name = "ptat_row_as_group"
rows = ["D Q Q Q P Q Q Q D", "D B A B A B A B D", "D A B A B A B A D"]
groups = { ptat = [2] }
passes = true
says = ["pass single_unit ptat_row_as_group: 1 single unit, worst P at 0 nm, 0 nm from the centre of group ptat"]

[[case]]
name = "ptat_row_without_group"
rows = ["D Q Q Q P Q Q Q D", "D B A B A B A B D", "D A B A B A B A D"]
says = ["FAIL centroid", "junction Q centroid is 0 nm, 5710 nm", "FAIL single_unit", "junction P's only unit is 0 nm, 5710 nm"]

[[case]]
name = "ptat_single_unit_off_middle"
rows = ["D Q Q P Q Q Q Q D", "D B A B A B A B D", "D A B A B A B A D"]
groups = { ptat = [2] }
says = ["FAIL single_unit", "junction P's only unit is -5300 nm, 0 nm from the centre of group ptat"]

# A PTAT ROW OVER THE FOUR LOOP ROWS, EACH GROUP NAMING ITS JUNCTIONS
# TA and REF take the two centre columns, each half a pitch from the row centre.
[[case]]
name = "ptat_over_loop"
rows = [
    "D TCOL TCOL TCOL TBASE BREF TCOL TCOL TCOL D",
    "D CX2 CY CX1 CZ CZ CX1 CY CX2 D",
    "D CY CX2 CZ CX1 CX1 CZ CX2 CY D",
    "D CX1 CZ CX2 CY CY CX2 CZ CX1 D",
    "D CZ CX1 CY CX2 CX2 CY CX1 CZ D",
]
groups = { loop = [0, 1, 2, 3], ptat = [4] }
junctions = { loop = { Z = "CZ", X1 = "CX1", Y = "CY", X2 = "CX2" }, ptat = { TA = "TBASE", TB = "TCOL", REF = "BREF" } }
passes = true
says = [
    "pass junctions ptat_over_loop: exactly the named junctions in 2 groups (loop, ptat)",
    "pass centroid ptat_over_loop: 7 junctions",
    "pass single_unit ptat_over_loop: 2 single units, worst TA at -2650 nm, 0 nm from the centre of group ptat",
]

[[case]]
name = "ptat_ref_collector_renamed"
rows = [
    "D TCOL TCOL TCOL TBASE BREF2 TCOL TCOL TCOL D",
    "D CX2 CY CX1 CZ CZ CX1 CY CX2 D",
    "D CY CX2 CZ CX1 CX1 CZ CX2 CY D",
    "D CX1 CZ CX2 CY CY CX2 CZ CX1 D",
    "D CZ CX1 CY CX2 CX2 CY CX1 CZ D",
]
groups = { loop = [0, 1, 2, 3], ptat = [4] }
junctions = { loop = { Z = "CZ", X1 = "CX1", Y = "CY", X2 = "CX2" }, ptat = { TA = "TBASE", TB = "TCOL", REF = "BREF" } }
says = ["FAIL junctions", "group ptat of the HBT array with its ring's lower-left corner at (-2.650, -2.855) um has no junction REF (collector BREF) and an unnamed junction BREF2"]

[[case]]
name = "ptat_extra_junction"
rows = [
    "D QX TCOL TCOL TBASE BREF TCOL TCOL QX D",
    "D CX2 CY CX1 CZ CZ CX1 CY CX2 D",
    "D CY CX2 CZ CX1 CX1 CZ CX2 CY D",
    "D CX1 CZ CX2 CY CY CX2 CZ CX1 D",
    "D CZ CX1 CY CX2 CX2 CY CX1 CZ D",
]
groups = { loop = [0, 1, 2, 3], ptat = [4] }
junctions = { loop = { Z = "CZ", X1 = "CX1", Y = "CY", X2 = "CX2" }, ptat = { TA = "TBASE", TB = "TCOL", REF = "BREF" } }
says = ["FAIL junctions", "group ptat of the HBT array with its ring's lower-left corner at (-2.650, -2.855) um has an unnamed junction QX"]

[[case]]
name = "ptat_ref_off_centre"
rows = [
    "D TCOL TCOL TCOL TBASE TCOL BREF TCOL TCOL D",
    "D CX2 CY CX1 CZ CZ CX1 CY CX2 D",
    "D CY CX2 CZ CX1 CX1 CZ CX2 CY D",
    "D CX1 CZ CX2 CY CY CX2 CZ CX1 D",
    "D CZ CX1 CY CX2 CX2 CY CX1 CZ D",
]
groups = { loop = [0, 1, 2, 3], ptat = [4] }
junctions = { loop = { Z = "CZ", X1 = "CX1", Y = "CY", X2 = "CX2" }, ptat = { TA = "TBASE", TB = "TCOL", REF = "BREF" } }
says = ["pass junctions", "FAIL single_unit", "junction REF's only unit is 7950 nm, 0 nm from the centre of group ptat"]
