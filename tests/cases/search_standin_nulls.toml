# ============================================================================
# search_standin_nulls.toml   predicted null of the im2buf stand-in
# ============================================================================

# 1.1 codes below the stand-in's null at 17.3. The other corners are left
# out, so that their searches start from both end codes.
[null]
tt = 16.2
