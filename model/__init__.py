"""eurypa complex-envelope model"""
