"""zapla: a radiation-tolerant PLA generator and cell library for IHP SG13G2."""
