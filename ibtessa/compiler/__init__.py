"""The array compiler: the array model (array), the scan-chain bit order (bitmap), the compile
command (compile), the configuration language and calibration (config), the configuration
benches (config_benches) and the views (SPICE, Verilog, datasheet)."""
