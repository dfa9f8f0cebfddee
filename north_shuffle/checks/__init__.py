"""Layout checks of our own, run on the built GDS"""
