# Delay pairs in ns whose slower-over-faster ratio must not be taken. The first
# is the pair of the second review, whose ratio of -3.38 passed.
[ours_rise_negative]
ours = [-0.05, 0.169]
kit = [0.18, 0.17]
says = "ours: rise delay -50 ps and fall delay 169 ps are not both positive"

[kit_fall_zero]
ours = [0.1, 0.1]
kit = [0.2, 0.0]
says = "kit: rise delay 200 ps and fall delay 0 ps are not both positive"
