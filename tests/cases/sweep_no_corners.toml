# configuration with benches and no corners
kind = "models"
kit = "sky130"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
