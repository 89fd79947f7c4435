"""liberty"""
