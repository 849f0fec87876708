# Figures that a simulator may print and that cannot be. A stand-in simulator
# prints the value for every figure of that kind in a session of INV_1 on
# inverter.spice, and the session must stop with the message.

# The stand-in of the second review, whose -50 ps reached INV_1's cell_fall
[delay_before_the_input]
figure = "d"
value = "-5e-11"
says = "delay -0.05 ns is earlier than the input starts to move"

[transition_zero]
figure = "s"
value = "0"
says = "transition 0 ns is not positive"

[transition_negative]
figure = "s"
value = "-1e-11"
says = "transition -0.01 ns is not positive"

[delay_beyond_a_float]
figure = "d"
value = "1e999"
says = "= 1e999 is not finite"
