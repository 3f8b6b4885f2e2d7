# The two rows of the stack's cross runs, with the Nbias limits the wrong way round
kind = "analog"

[[spec]]
name = "nbias_ratio"
figure = "bias.nbias_ratio"
min = 0.55
max = 0.45

[[spec]]
name = "oxide_stress"
figure = "bias.oxide_max_v"
max = 1.98
unit = "V"
