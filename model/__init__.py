"""Ditvane model"""
