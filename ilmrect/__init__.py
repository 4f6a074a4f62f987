"""ilmrect measurement and model fitting"""
