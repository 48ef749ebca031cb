"""Cedaro: a trimmed 10 uA current reference on SKY130 (trim procedure and bench measurements)."""
