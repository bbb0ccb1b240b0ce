"""Library QA checks run in CI: no kit cell copied (kit_xor), sc_hd edge profile (abutment), CI timing."""
