memory case
.include cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
XTOP IN OUT VDD 0 chain
XONE IN OUT2 VDD 0 pair
XRES OUT 0 sky130_fd_pr__res_high_po w=1.41 l=10
.end
