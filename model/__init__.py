"""Blume channel model"""
