# Split choice of the SKY130 pair, written here for tests/test_split.py and make check-split.
# The stage is the hand-sized block's (tests/cases/ctle_hand.sizes.toml): RD of 384.7 ohm from the hand sizing ("CTLE hand
# sizing for SKY130", section "Passive values") and the pair's current density there
# (1.2875 mA over 96 um) on the split table's 72 um. cload is read from the specification.
kit = "sky130"
table = "tables/sky130/splits.npz"
corner = "tt_27"
# the kit's minimum length, as the sizer's block has it; the hand-sized pair is at 0.25 um
length_um = 0.15
current_a = 0.966e-3
load_resistance_ohm = 384.7

# splits with an even number of fingers at 72 um, as the common-centroid row draws them
candidates = ["36x2", "18x4", "12x6", "9x8", "6x12", "4.5x16", "4x18", "2x36", "1.5x48"]

# the clean model's choice, which the split must keep
expected = "2x36"
