# Offset, noise and read-failure model of the Pomra sense amplifier
