"""Verilog-A model fit"""
