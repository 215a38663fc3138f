"""Urmux MUX2 cell library for IHP SG13G2"""
