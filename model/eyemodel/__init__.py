"""Statistical eye model of the lane"""
