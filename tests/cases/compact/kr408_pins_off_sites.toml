name = "kr408"
kit = "sky130"

# ROW
[row]               # lengths in um on the 5 nm grid
site = "kr408site"
site_width = 0.46
height = 4.08       # 12 tracks
track_pitch = 0.34

# RAILS
[rails]
met1_width = 0.48   # centred on the row edges
li_width = 0.17

# DEVICES
[nmos]
model = "nfet_01v8_lvt"
magic_type = "nmoslvt"
min_width = 0.42    # no nfet_01v8_lvt model bin below 0.42
min_length = 0.15

[pmos]
model = "pfet_01v8"
magic_type = "pmos"
min_width = 0.42
min_length = 0.15

# BANDS
# Each band is [y low, y high]; an empty list means the row has none.
[bands]
nmos_diff = [0.235, 1.495]
pmos_diff = [2.345, 3.845]
nwell = [2.0, 4.27]
nsdm = [-0.19, 2.0]
psdm = [2.0, 4.27]
lvtn = [-0.19, 1.675]
hvtp = []
npc = [1.585, 2.255]
overhang = 0.0        # implants stop at the cell edge, as in the kit's cells
nwell_overhang = 0.19

# PIN GRID
[pins]
offset_x = 0.30     # 0.07 um off the site grid, so that the inverter's pins need a site more
pitch_x = 0.46
offset_y = 0.17
pitch_y = 0.34

# EDGE CONTRACT
# Least distance of each layer from the cell outline. Two neighbours in any flip then meet every
# spacing rule of the table, because each pair of keep-outs adds up to the rule. licon keeps
# 0.10 um, not half of licon.2, so that a poly cut and a neighbour's p-diffusion meet
# licon.9 + psdm.5a (0.235 um).
[keepout]
diff = 0.135
tap = 0.135
poly = 0.105
licon1 = 0.10
li1 = 0.085
mcon = 0.095
met1 = 0.07
npc = 0.135         # bumps of npc around poly cuts; the full-width core band keeps none
