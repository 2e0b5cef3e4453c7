# A kit and no cell
kit = "sky130A"
