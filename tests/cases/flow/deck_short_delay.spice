* controller model of a top level, outputs 100 ps after the edge
.model obelisk_controller d_cosim(simulation="$ROOT/build/cosim/controller_cosim.so" delay=100p)
