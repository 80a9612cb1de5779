* controller model of a top level with the delay left to its default
.model obelisk_controller d_cosim(simulation="$ROOT/build/cosim/controller_cosim.so")
