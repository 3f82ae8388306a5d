"""zapla views: text views (Verilog, Liberty, LEF) written from zapla.cells.INFO."""
