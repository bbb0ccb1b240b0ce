"""The proof block: a pipelined 8-bit BNCRL adder beside a static sc_hd reference (issue 6)."""
