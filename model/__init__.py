"""Megdel sampled loop model"""
