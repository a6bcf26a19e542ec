"""Ledtrim measurements and bench drivers"""
