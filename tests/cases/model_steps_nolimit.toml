# A limits file that lacks the range row, for the model steps check's tests

[[spec]]
name = "step_1_2"
min = 5.5
max = 6.5

[[spec]]
name = "step_2_4"
min = 5.5
max = 6.5

[[spec]]
name = "step_4_8"
min = 5.5
max = 6.5
