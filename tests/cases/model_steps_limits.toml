# Bounds for the model steps check's own tests, narrower than the
# specification's so that a figure inside the specification's fails here

[[spec]]
name = "step_1_2"
figure = "gain.step_1_2_db"
min = 5.9
max = 6.1

[[spec]]
name = "step_2_4"
figure = "gain.step_2_4_db"
min = 5.9
max = 6.1

[[spec]]
name = "step_4_8"
figure = "gain.step_4_8_db"
min = 5.9
max = 6.1

[[spec]]
name = "gain_range"
figure = "gain.range_db"
min = 17.9
max = 18.1
