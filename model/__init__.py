"""Loop model, fit and noise budget"""
