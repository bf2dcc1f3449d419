# ==========================================================================
# __init__.py: the measurement package of the benches' post scripts
# ==========================================================================
"""Saccade-Sigma measurement code used by the benches' post scripts.

Product code: every function here has a short test in tests/test_meas.py with a known answer.
"""
