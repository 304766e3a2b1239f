"""Test layouts built at test time"""
