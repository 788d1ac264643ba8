# Synthetic nets for scripts/wire_resistance.py, in nm. A box is [layer, left, bottom, right, top] and a label is
# [metal, text, x, y]; Metal2.pin is the kit cell's emitter pin layer. Every case probes net N3 from the unit at
# (0, 0) to its Metal4 label. Hand values take 0.088 and 0.103 ohm/sq for Metal2 to Metal4 and 9 and 20 ohm a cut,
# with squares counted between cut centres along each wire.

[[case]]
name = "track"
about = "one Via2, a 0.5 um Metal3 track 10 um long between cut centres, one Via3, 2 um of 0.5 um Metal4"
typical = 20.112  # 0.088 (20 + 4) + 2 x 9
high = 42.472     # 0.103 (20 + 4) + 2 x 20
boxes = [
    ["Metal2", -1000, -1000, 1000, 1000],
    ["Metal2.pin", -750, -750, 750, 750],
    ["Via2", -95, -95, 95, 95],
    ["Metal3", -250, -250, 10250, 250],
    ["Via3", 9905, -95, 10095, 95],
    ["Metal4", 9750, -250, 12250, 250],
]
labels = [["Metal4", "N3", 12000, 0]]

[[case]]
name = "spine"
about = "two Via2 across a 1 um Metal3 track 10 um long, one Via3, a 0.9 um Metal4 spine 9 um up to the label"
typical = 15.26  # 0.088 (10 + 10) + 9 / 2 + 9
high = 32.06     # 0.103 (10 + 10) + 20 / 2 + 20
boxes = [
    ["Metal2", -1000, -1000, 1000, 1000],
    ["Metal2.pin", -750, -750, 750, 750],
    ["Via2", -95, -300, 95, -110],
    ["Via2", -95, 110, 95, 300],
    ["Metal3", -500, -500, 10500, 500],
    ["Via3", 9905, -95, 10095, 95],
    ["Metal4", 9550, -450, 10450, 9500],
]
labels = [["Metal4", "N3", 10000, 9000]]

# NETS THAT MUST FAIL
[[case]]
name = "split"
about = "the track of 'track' cut in two, so the unit has no path to the label"
fails = "no path: the unit at (0.000, 0.000) is on an unnamed net"
boxes = [
    ["Metal2", -1000, -1000, 1000, 1000],
    ["Metal2.pin", -750, -750, 750, 750],
    ["Via2", -95, -95, 95, 95],
    ["Metal3", -250, -250, 4750, 250],
    ["Metal3", 5250, -250, 10250, 250],
    ["Via3", 9905, -95, 10095, 95],
    ["Metal4", 9750, -250, 12250, 250],
]
labels = [["Metal4", "N3", 12000, 0]]

[[case]]
name = "split_same_name"
about = "as 'split', with a Metal3 label N3 on the unit's half as well"
fails = "no path: the unit at (0.000, 0.000) is on N3, which does not reach the Metal4 label N3"
boxes = [
    ["Metal2", -1000, -1000, 1000, 1000],
    ["Metal2.pin", -750, -750, 750, 750],
    ["Via2", -95, -95, 95, 95],
    ["Metal3", -250, -250, 4750, 250],
    ["Metal3", 5250, -250, 10250, 250],
    ["Via3", 9905, -95, 10095, 95],
    ["Metal4", 9750, -250, 12250, 250],
]
labels = [["Metal4", "N3", 12000, 0], ["Metal3", "N3", 2000, 0]]

[[case]]
name = "no_label"
about = "the net of 'track' labelled N1"
fails = "no Metal4 label N3"
boxes = [
    ["Metal2", -1000, -1000, 1000, 1000],
    ["Metal2.pin", -750, -750, 750, 750],
    ["Via2", -95, -95, 95, 95],
    ["Metal3", -250, -250, 10250, 250],
    ["Via3", 9905, -95, 10095, 95],
    ["Metal4", 9750, -250, 12250, 250],
]
labels = [["Metal4", "N1", 12000, 0]]

[[case]]
name = "two_labels"
about = "the net of 'track' with a second Metal4 label N3"
fails = "2 Metal4 labels N3"
boxes = [
    ["Metal2", -1000, -1000, 1000, 1000],
    ["Metal2.pin", -750, -750, 750, 750],
    ["Via2", -95, -95, 95, 95],
    ["Metal3", -250, -250, 10250, 250],
    ["Via3", 9905, -95, 10095, 95],
    ["Metal4", 9750, -250, 12250, 250],
]
labels = [["Metal4", "N3", 12000, 0], ["Metal4", "N3", 10000, 0]]

[[case]]
name = "no_pin"
about = "the net of 'track' without the Metal2 pin box"
fails = "0 Metal2 pin boxes at (0.000, 0.000), not one"
boxes = [
    ["Metal2", -1000, -1000, 1000, 1000],
    ["Via2", -95, -95, 95, 95],
    ["Metal3", -250, -250, 10250, 250],
    ["Via3", 9905, -95, 10095, 95],
    ["Metal4", 9750, -250, 12250, 250],
]
labels = [["Metal4", "N3", 12000, 0]]

[[case]]
name = "above_stack"
about = "the net of 'track' with a Via4 to a Metal5 strap, whose values the script does not hold"
fails = "N3 reaches Via4"
boxes = [
    ["Metal2", -1000, -1000, 1000, 1000],
    ["Metal2.pin", -750, -750, 750, 750],
    ["Via2", -95, -95, 95, 95],
    ["Metal3", -250, -250, 10250, 250],
    ["Via3", 9905, -95, 10095, 95],
    ["Metal4", 9750, -250, 12250, 250],
    ["Via4", 11905, -95, 12095, 95],
    ["Metal5", 11750, -250, 14250, 250],
]
labels = [["Metal4", "N3", 12000, 0]]
