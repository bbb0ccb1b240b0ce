"""The BNCRL paper's comparison on SKY130: reference logic families as SPICE benches (python -m yoboot.compare.run)."""
