# OpenSTA messages per shipped Liberty file

Generated from the result lines of the OpenSTA compare by:

```
python -m poplin.liberty.sta_compare --messages build/stacompare/shipped
```

A file passes only when its rewrite draws the same messages as the original, by id and count.

| Messages (count) | Files |
| --- | --- |
| Warning 1212 (10) | 13 |
| none | 93 |

| File | Result | Messages (count) |
| --- | --- | --- |
| asap7sc7p5t_AO_LVT_FF_nldm_211120 | pass | none |
| asap7sc7p5t_AO_LVT_SS_nldm_211120 | pass | none |
| asap7sc7p5t_AO_LVT_TT_nldm_211120 | pass | none |
| asap7sc7p5t_AO_RVT_FF_nldm_211120 | pass | none |
| asap7sc7p5t_AO_RVT_SS_nldm_211120 | pass | none |
| asap7sc7p5t_AO_RVT_TT_nldm_211120 | pass | none |
| asap7sc7p5t_AO_SLVT_FF_nldm_211120 | pass | none |
| asap7sc7p5t_AO_SLVT_SS_nldm_211120 | pass | none |
| asap7sc7p5t_AO_SLVT_TT_nldm_211120 | pass | none |
| asap7sc7p5t_AO_SRAM_FF_nldm_211120 | pass | none |
| asap7sc7p5t_AO_SRAM_SS_nldm_211120 | pass | none |
| asap7sc7p5t_AO_SRAM_TT_nldm_211120 | pass | none |
| asap7sc7p5t_DFFHQNH2V2X_LVT_FF_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNH2V2X_LVT_SS_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNH2V2X_LVT_TT_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNH2V2X_RVT_FF_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNH2V2X_RVT_SS_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNH2V2X_RVT_TT_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNH2V2X_SLVT_FF_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNH2V2X_SLVT_SS_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNH2V2X_SLVT_TT_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV2X_LVT_FF_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV2X_LVT_SS_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV2X_LVT_TT_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV2X_RVT_FF_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV2X_RVT_SS_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV2X_RVT_TT_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV2X_SLVT_FF_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV2X_SLVT_SS_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV2X_SLVT_TT_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV4X_LVT_FF_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV4X_LVT_SS_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV4X_LVT_TT_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV4X_RVT_FF_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV4X_RVT_SS_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV4X_RVT_TT_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV4X_SLVT_FF_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV4X_SLVT_SS_nldm_FAKE | pass | none |
| asap7sc7p5t_DFFHQNV4X_SLVT_TT_nldm_FAKE | pass | none |
| asap7sc7p5t_INVBUF_LVT_FF_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_LVT_SS_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_LVT_TT_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_RVT_FF_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_RVT_SS_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_RVT_TT_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_SRAM_FF_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_SRAM_SS_nldm_220122 | pass | none |
| asap7sc7p5t_INVBUF_SRAM_TT_nldm_220122 | pass | none |
| asap7sc7p5t_OA_LVT_FF_nldm_211120 | pass | none |
| asap7sc7p5t_OA_LVT_SS_nldm_211120 | pass | none |
| asap7sc7p5t_OA_LVT_TT_nldm_211120 | pass | none |
| asap7sc7p5t_OA_RVT_FF_nldm_211120 | pass | none |
| asap7sc7p5t_OA_RVT_SS_nldm_211120 | pass | none |
| asap7sc7p5t_OA_RVT_TT_nldm_211120 | pass | none |
| asap7sc7p5t_OA_SLVT_FF_nldm_211120 | pass | none |
| asap7sc7p5t_OA_SLVT_SS_nldm_211120 | pass | none |
| asap7sc7p5t_OA_SLVT_TT_nldm_211120 | pass | none |
| asap7sc7p5t_OA_SRAM_FF_nldm_211120 | pass | none |
| asap7sc7p5t_OA_SRAM_SS_nldm_211120 | pass | none |
| asap7sc7p5t_OA_SRAM_TT_nldm_211120 | pass | none |
| asap7sc7p5t_SEQ_LVT_FF_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_LVT_SS_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_LVT_TT_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_RVT_FF_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_RVT_SS_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_RVT_TT_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_SLVT_FF_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_SLVT_SS_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_SLVT_TT_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_SRAM_FF_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_SRAM_SS_nldm_220123 | pass | none |
| asap7sc7p5t_SEQ_SRAM_TT_nldm_220123 | pass | none |
| asap7sc7p5t_SIMPLE_LVT_FF_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_LVT_SS_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_SLVT_FF_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_SRAM_FF_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_SRAM_SS_nldm_211120 | pass | Warning 1212 (10) |
| asap7sc7p5t_SIMPLE_SRAM_TT_nldm_211120 | pass | Warning 1212 (10) |
| fakeram7_128x64 | pass | none |
| fakeram7_2048x39 | pass | none |
| fakeram7_256x256 | pass | none |
| fakeram7_256x32 | pass | none |
| fakeram7_256x34 | pass | none |
| fakeram7_64x21 | pass | none |
| fakeram7_64x25 | pass | none |
| fakeram7_64x256 | pass | none |
| fakeram7_64x28 | pass | none |
| fakeram_256x128 | pass | none |
| fakeram_256x64 | pass | none |
| fakeram_32x46 | pass | none |
| fakeram_512x8 | pass | none |
| fakeram_64x20 | pass | none |
| fakeram_64x22 | pass | none |
| fakeregfile_128x64 | pass | none |
| fakeregfile_32x46 | pass | none |
| fakeregfile_64x64 | pass | none |
