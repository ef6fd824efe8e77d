# Tail line kicked by the enable switch

With one tail per mode on its own static line, the enable switch first stayed at the tail's source. Five tails on the fast line (four amplifiers and the replica) pulled it down by about 20 mV when SAE rose, and after SAE fell it sat 25 to 30 mV low for longer than a read cycle. The tail's channel forms from a floating source each time, and its charge comes back slowly as the source drifts up again. A compensating capacitor on SAE cancelled the step when SAE rose but left the line low after it fell. In moderate inversion 25 mV is about a third of the tail current.

The switch now sits between the tail and the cascode (M7, M18), and the output sinks are switched the same way (M11, M20). The tail's source stays at VSS, so only the drain-side part of its channel charge moves. The departure at tt fell to about +16 mV while sensing and -5 mV after, and the amplifier got faster: 60 mV resolved in 1.3 ns in fast mode instead of 2.1 ns, and in 5.2 ns in low-power mode instead of 10.5 ns, because the tail and cascode no longer start from a discharged source (bench of one amplifier and the replica, tt, schematic). The pattern bench prints the largest departure of each line at every corner.
