# The two rows of the stack's cross runs, with a word for the upper Nbias limit
kind = "analog"

[[spec]]
name = "nbias_ratio"
figure = "bias.nbias_ratio"
min = 0.45
max = "half"

[[spec]]
name = "oxide_stress"
figure = "bias.oxide_max_v"
max = 1.98
unit = "V"
