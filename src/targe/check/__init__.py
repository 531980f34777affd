"""Checks that TARGE makes of its own figures, beside the ones sign-off makes."""
