"""Characterisation of the library cells"""
