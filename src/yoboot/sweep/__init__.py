"""Supply-voltage and power-clock-shape sweep over the BN stage set (python -m yoboot.sweep.run)."""
