"""SKY130 (sky130A) facts for sizing, netlisting and drawing."""

NAME = "sky130A"
SIGNOFF_KIT = "sky130"
BUILD = "sky130"

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"

# smallest drawn sizes, um
MIN_W = 0.42
MIN_L = 0.15
GRID = 0.005
