# Limits file without corners, for the sizing's corner reader
kind = "analog"
kit  = "sky130"
