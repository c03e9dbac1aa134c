"""tonebit measurements."""
