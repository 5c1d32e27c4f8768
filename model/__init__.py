"""The Verilog-A model of viobiq and the bench that sets its parameters."""
