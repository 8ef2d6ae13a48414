# vlnggen wrote a hidden library for SystemVerilog sources

Cause: `ngspice vlnggen` names its output after the first argument that ends in `.v`. With only `.sv` files the name was empty, and the build wrote `.so` and `_obj_dir`. ngspice also reads options such as `-G` or `-f` placed after the script name as its own.

Fix: The wrapper is passed under a `.v` name (a symbolic link `kotlane_ctrl_cosim.v` to `model/kotlane_ctrl_cosim.sv`), which Verilator still reads as SystemVerilog, and the build gives `kotlane_ctrl_cosim.so`. Verilator options go after `--`, as in `ngspice -- vlnggen -f preset.vc kotlane_ctrl_cosim.v rtl/*.sv`. A parameter such as `-GCTRL_INIT=8'h2D` is placed in that file, because the quote does not survive the script's shell call. A plain decimal value makes Verilator stop on a width warning.
