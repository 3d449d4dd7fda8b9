"""ugmora retention cells"""
