kit = "ihp-sg13g2"

[[cell]]
name = "coil"
kind = "solenoid"
