# limits for the datasheet table tests
kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "pout"
figure = "tone.usb_dbm"
min = -6
unit = "dBm"
about = "Output power"

[[spec]]
name = "image"
figure = "tone.image_dbc"
max = -28
unit = "dBc"
samples = 20
about = "Image"

[[spec]]
name = "steps"
figure = "gain.step_db"
min = 5.5
max = 6.5
unit = "dB"
about = "Gain step"

[[spec]]
name = "missing"
figure = "noise.rx_dbc_hz"
max = -148
unit = "dBc/Hz"
about = "Noise"
